* koksa_bias supply rejection of iop
.include ip/koksa_bias.spice
.include ip/koksa_opamp.spice
.include ip/koksa_cancel.spice
.include ip/koksa_ota.spice

vsupply vdd 0 {vdd} ac 1
xbias vdd 0 iop icas itail iboost ifast 0 vdd koksa_bias

* reference through its source resistance
vreference vref_in 0 1.2
rreference vref_in vref 1k    ; source resistance of the bench reference

* load each output with its next stage
* The op-amp runs as a follower and the servo sees its output at the reference. ctl is tied to vdd,
* as at power-up, which turns the cancellation source off and leaves its bias input as in use.
vm_iop iop_load iop 0
xamp vdd 0 vref amp_out amp_out iop_load koksa_opamp
vm_icas icas_load icas 0
xcancel vdd 0 vdd vref icas_load koksa_cancel
vm_itail itail itail_load 0
vm_iboost iboost iboost_load 0
xota vdd 0 vref amp_out vref vdd itail_load iboost_load ifast 0 vdd 0 vdd koksa_ota

* Guide the operating point to the running state. Without the hints and the
* longer iteration limit it falls back to a transient operating point, which
* lands on the unstarted state.
.nodeset v(xbias.ngate)=0.56 v(xbias.nstack)=1.28 v(xbias.pgate)={vdd-0.86}
+ v(xbias.ratio_drain)=0.56 v(xbias.ratio_source)=0.044 v(xbias.kick)={vdd}
+ v(xbias.nbias)=0.56 v(xbias.cas_line)=0.8 v(xbias.cbias)=0.8
+ v(xbias.tail1)={vdd-0.65} v(xbias.tail2)=0.43 v(xbias.tail3)={vdd-0.47}
+ v(xbias.iop_mid)=0.18 v(xbias.icas_mid)=0.18
.options method=gear reltol=1e-4 itl1=1000

.control
echo "solving the operating point"
op
let iref = @n.xbias.xmn_ratio.nsg13_hv_nmos[ids]
let iop_ua = 1e6*i(vm_iop)
if iref lt 0.5e-6
  echo "bias_psrr void: operating point is not the running state (iref = $&iref)"
  quit 1
end
set iop_dc = $&iop_ua
echo "iop_ua = $&iop_ua"

* sweep the supply for line regulation
echo "sweeping vdd 2.6 to 3.0 V"
dc vsupply 2.6 3.0 0.05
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
