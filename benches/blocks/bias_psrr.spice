* koksa_bias supply rejection of iop

.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vsupply=2.8

.include ip/koksa_bias.spice

vdd vdd 0 {vsupply} ac 1
xbias vdd 0 iop icas itail koksa_bias

* load each output with its next stage
vm_iop iop_load iop 0
xload_iop iop_load iop_load vdd vdd sg13_hv_pmos w=8u l=4u
vm_icas icas_load icas 0
xload_icas1 icas_load icas_load icas_mid icas_mid sg13_hv_pmos w=2u l=4u
xload_icas2 icas_mid icas_mid vdd vdd sg13_hv_pmos w=2u l=4u
vm_itail itail itail_load 0
xload_itail itail_load itail_load 0 0 sg13_hv_nmos w=1u l=20u

* Guide the operating point to the running state. Without the hints and the
* longer iteration limit it falls back to a transient operating point, which
* lands on the unstarted state.
.nodeset v(xbias.ngate)=0.56 v(xbias.nstack)=1.28 v(xbias.pgate)={vsupply-0.86}
+ v(xbias.ratio_drain)=0.56 v(xbias.ratio_source)=0.044 v(xbias.kick)={vsupply}
+ v(xbias.nbias)=0.56 v(xbias.cas_line)=0.8 v(xbias.cbias)=0.8
+ v(xbias.tail1)={vsupply-0.65} v(xbias.tail2)=0.43 v(xbias.tail3)={vsupply-0.47}
+ v(xbias.iop_mid)=0.18 v(xbias.icas_mid)=0.18 v(iop)={vsupply-0.83} v(icas)={vsupply-2.05}
+ v(icas_mid)={vsupply-1.02} v(itail)=0.4
.options method=gear reltol=1e-4 itl1=1000

.control
echo "solving the operating point"
op
let iref = @n.xbias.xmn_ratio.nsg13_hv_nmos[ids]
let iop_ua = 1e6*i(vm_iop)
if iref < 0.5e-6
  echo "bias_psrr void: operating point is not the running state (iref = $&iref)"
  quit 1
end
set iop_dc = $&iop_ua
echo "iop_ua = $&iop_ua"

* sweep the supply for line regulation
echo "sweeping vdd 2.6 to 3.0 V"
dc vdd 2.6 3.0 0.05
meas dc iop_lo find i(vm_iop) at=2.6
meas dc iop_hi find i(vm_iop) at=2.99999
meas dc itail_lo find i(vm_itail) at=2.6
meas dc itail_hi find i(vm_itail) at=2.99999
let line_iop_pct_per_v = 100*(iop_hi-iop_lo)/(0.5*(iop_hi+iop_lo))/0.4
let line_itail_pct_per_v = 100*(itail_hi-itail_lo)/(0.5*(itail_hi+itail_lo))/0.4
echo "line_iop_pct_per_v = $&line_iop_pct_per_v"
echo "line_itail_pct_per_v = $&line_itail_pct_per_v"

* apply 1 V ac on vdd
echo "running ac on vdd"
ac dec 10 10 1meg
let iop_ac = mag(i(vm_iop))
meas ac iop_ac_1k find iop_ac at=1k
meas ac iop_ac_100k find iop_ac at=100k
let psrr_iop_1k_na_per_v = 1e9*iop_ac_1k
let psrr_iop_1k_pct_per_v = 1e8*iop_ac_1k/$iop_dc
let psrr_iop_100k_na_per_v = 1e9*iop_ac_100k
echo "psrr_iop_1k_na_per_v = $&psrr_iop_1k_na_per_v"
echo "psrr_iop_1k_pct_per_v = $&psrr_iop_1k_pct_per_v"
echo "psrr_iop_100k_na_per_v = $&psrr_iop_100k_na_per_v"
.endc

.end
