* KOKSA op-amp open loop
.param vref=1.2 cload=130p

.include ip/koksa_opamp.spice
.options method=gear reltol=1e-4

* set supplies and bias
vdd vdd 0 dc {vdd} ac 0
vref inp 0 dc {vref}
ibias ibias 0 dc 1u

* close the loop at DC only
xamp vdd 0 inp inn out ibias koksa_opamp
lbreak out inn 1g
cbreak inn drive 1
vdrive drive 0 dc 0 ac 1
cload out 0 {cload}

* open the loop for the DC sweep
vdd_sweep vdd_sweep 0 dc {vdd}
xsweep vdd_sweep 0 sweep_p inp out_sweep ibias_sweep koksa_opamp
isweep ibias_sweep 0 dc 1u
vsweep sweep_p 0 dc {vref}
csweep out_sweep 0 {cload}

.control
echo "opamp_open_loop: operating point"
op
let idd = -i(vdd)
print v(out) v(xamp.tail) v(xamp.drain_p) v(xamp.drain_n) v(xamp.pgate) v(xamp.bias_mid) v(xamp.load_mid) v(xamp.tail_mid) idd
print @n.xamp.xm_in_n1.nsg13_hv_pmos[gm] @n.xamp.xm_drive.nsg13_hv_nmos[gm] @n.xamp.xm_mirror_d.nsg13_hv_nmos[gm]
print @n.xamp.xm_tail_top.nsg13_hv_pmos[vds] @n.xamp.xm_tail_top.nsg13_hv_pmos[vdss] @n.xamp.xm_tail_cas.nsg13_hv_pmos[vds] @n.xamp.xm_tail_cas.nsg13_hv_pmos[vdss]
print @n.xamp.xm_load_top.nsg13_hv_pmos[vds] @n.xamp.xm_load_top.nsg13_hv_pmos[vdss] @n.xamp.xm_bias_top.nsg13_hv_pmos[vds] @n.xamp.xm_bias_top.nsg13_hv_pmos[vdss]
print @n.xamp.xm_in_n1.nsg13_hv_pmos[vds] @n.xamp.xm_in_n1.nsg13_hv_pmos[vdss] @n.xamp.xm_in_n1.nsg13_hv_pmos[vgs] @n.xamp.xm_in_n1.nsg13_hv_pmos[vth]
let vout_op = v(out)
let gm1_us = 4e6*@n.xamp.xm_in_n1.nsg13_hv_pmos[gm]
let gm2_us = 1e6*@n.xamp.xm_drive.nsg13_hv_nmos[gm]
let idd_ua = 1e6*idd
echo "vout_op = $&vout_op"
echo "gm1_us = $&gm1_us"
echo "gm2_us = $&gm2_us"
echo "idd_ua = $&idd_ua"

* report the mirror's saturation margin at drain_p
let mirror_margin_mv = 1000*(@n.xamp.xm_mirror_o.nsg13_hv_nmos[vds] - @n.xamp.xm_mirror_o.nsg13_hv_nmos[vdss])
let mirror_vdss_mv = 1000*@n.xamp.xm_mirror_o.nsg13_hv_nmos[vdss]
let drain_p_mv = 1000*v(xamp.drain_p)
echo "mirror_margin_mv = $&mirror_margin_mv"
echo "mirror_vdss_mv = $&mirror_vdss_mv"
echo "drain_p_mv = $&drain_p_mv"

echo "opamp_open_loop: gain and phase"
ac dec 40 1 100meg
let gain = -v(out)
let gain_db = db(gain)
let phase_deg = 180/pi*cph(gain)
meas ac a0_db find gain_db at=1
meas ac a1k_db find gain_db at=1k
meas ac gbw_hz when gain_db=0
meas ac phase_gbw find phase_deg when gain_db=0
let pm_open_deg = 180 + phase_gbw
echo "pm_open_deg = $&pm_open_deg"
set a1k_keep = $&a1k_db

echo "opamp_open_loop: supply rejection"
alter vdd ac = 1
alter vdrive ac = 0
ac dec 10 100 10k
let add_db = db(v(out))
meas ac add1k_db find add_db at=1k
let psrr_1k_db = $a1k_keep - add1k_db
echo "psrr_1k_db = $&psrr_1k_db"

echo "opamp_open_loop: output swing"
dc vsweep 1.18 1.22 0.05m
let slope = deriv(v(out_sweep))
let slope_max = vecmax(slope)
let slope_half = slope_max/10
meas dc swing_low find v(out_sweep) when slope=slope_half cross=1
meas dc swing_high find v(out_sweep) when slope=slope_half cross=last
.endc
.end
