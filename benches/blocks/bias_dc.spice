* koksa_bias operating currents

.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vsupply=2.8

.include ip/koksa_bias.spice

* power up from 0 V
vdd vdd 0 pwl(0 0 10u {vsupply})
xbias vdd 0 iop icas itail koksa_bias

* load each output with its next stage
vm_iop iop_load iop 0
xload_iop iop_load iop_load vdd vdd sg13_hv_pmos w=8u l=4u
vm_icas icas_load icas 0
xload_icas1 icas_load icas_load icas_mid icas_mid sg13_hv_pmos w=2u l=4u
xload_icas2 icas_mid icas_mid vdd vdd sg13_hv_pmos w=2u l=4u
vm_itail itail itail_load 0
xload_itail itail_load itail_load 0 0 sg13_hv_nmos w=1u l=20u

* run a second copy into ideal meters to separate leakage from the diode load
vdd_meter vddm 0 pwl(0 0 10u {vsupply})
xbias_meter vddm 0 iop_meter icas_meter itail_meter koksa_bias
vm_iop_meter iop_meter 0 {vsupply-0.9}
vm_icas_meter icas_meter 0 {vsupply-1.8}
vm_itail_meter itail_meter 0 0.4

.options method=gear reltol=1e-4

.control
echo "running 5 ms from a 10 us supply ramp"
save i(vm_iop) i(vm_icas) i(vm_itail) i(vdd) i(vm_itail_meter) v(itail) @n.xload_itail.nsg13_hv_nmos[ids] @n.xbias.xmp_sense.nsg13_hv_pmos[ids] @n.xbias.xmp_kick.nsg13_hv_pmos[ids] @n.xbias.xmn_ratio.nsg13_hv_nmos[ids]
tran 1u 5m 0 20u uic

* average over the last half millisecond
meas tran m_iop avg i(vm_iop) from=4.5m to=5m
meas tran m_icas avg i(vm_icas) from=4.5m to=5m
meas tran m_itail avg i(vm_itail) from=4.5m to=5m
meas tran m_itail_channel avg @n.xload_itail.nsg13_hv_nmos[ids] from=4.5m to=5m
meas tran m_itail_meter avg i(vm_itail_meter) from=4.5m to=5m
meas tran m_v_itail avg v(itail) from=4.5m to=5m
meas tran m_idd avg i(vdd) from=4.5m to=5m
meas tran m_isense avg @n.xbias.xmp_sense.nsg13_hv_pmos[ids] from=4.5m to=5m
meas tran m_ikick avg @n.xbias.xmp_kick.nsg13_hv_pmos[ids] from=4.5m to=5m
meas tran m_iref avg @n.xbias.xmn_ratio.nsg13_hv_nmos[ids] from=4.5m to=5m

* void the run if the reference is not up
if m_iref < 0.5e-6
  echo "bias_dc void: reference did not start (iref = $&m_iref)"
  quit 1
end

let iop_ua = m_iop*1e6
let icas_ua = m_icas*1e6
let itail_pa = m_itail*1e12
let itail_diode_pa = m_itail_channel*1e12
let itail_meter_pa = m_itail_meter*1e12
let idd_ua = -m_idd*1e6
let iref_ua = m_iref*1e6
let istart_na = (abs(m_isense)+abs(m_ikick))*1e9
let istart_pct = 100*(abs(m_isense)+abs(m_ikick))/m_iref
echo "iref_ua = $&iref_ua"
echo "iop_ua = $&iop_ua"
echo "icas_ua = $&icas_ua"
echo "itail_pa = $&itail_pa"
echo "itail_diode_channel_pa = $&itail_diode_pa"
echo "itail_meter_pa = $&itail_meter_pa"
echo "v_itail = $&m_v_itail"
echo "idd_ua = $&idd_ua"
echo "istart_na = $&istart_na"
echo "istart_pct = $&istart_pct"
.endc

.end
