* koksa_bias output compliance

.include ip/koksa_bias.spice

vsupply vdd 0 {vdd}
xbias vdd 0 iop icas itail iboost ifast 0 vdd koksa_bias

* hold each output at a swept voltage
v_iop iop 0 {vdd-0.9}
v_icas icas 0 {vdd-1.8}
v_itail itail 0 0.4
v_iboost iboost 0 0.4

* Guide the operating point to the running state, because otherwise it falls
* back to a transient operating point on the unstarted state.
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
if iref lt 0.5e-6
  echo "bias_compliance void: operating point is not the running state (iref = $&iref)"
  quit 1
end
let vtop = v(vdd)
set vdd_value = $&vtop

* sweep iop from 1.2 V to vdd - 0.4 V
let vhigh = vtop - 0.4
set iop_top = $&vhigh
dc v_iop 1.2 $iop_top 0.02
let i_lo = -i(v_iop)[0]
let i_hi = -i(v_iop)[length(i(v_iop))-1]
let iop_lo_ua = 1e6*i_lo
let iop_hi_ua = 1e6*i_hi
let iop_rout_gohm = 1e-9*($iop_top - 1.2)/(i_hi-i_lo)
echo "iop_at_1v2_ua = $&iop_lo_ua"
echo "iop_at_vdd_minus_0v4_ua = $&iop_hi_ua"
echo "iop_rout_gohm = $&iop_rout_gohm"

* sweep icas from 0.5 V to vdd - 0.8 V
let vhigh = $vdd_value - 0.8
set icas_top = $&vhigh
dc v_icas 0.5 $icas_top 0.02
let i_lo = -i(v_icas)[0]
let i_hi = -i(v_icas)[length(i(v_icas))-1]
let icas_lo_ua = 1e6*i_lo
let icas_hi_ua = 1e6*i_hi
let icas_rout_gohm = 1e-9*($icas_top - 0.5)/(i_hi-i_lo)
echo "icas_at_0v5_ua = $&icas_lo_ua"
echo "icas_at_vdd_minus_0v8_ua = $&icas_hi_ua"
echo "icas_rout_gohm = $&icas_rout_gohm"

* sweep itail from 0.2 V to 1.0 V
dc v_itail 0.2 1.0 0.02
let i_lo = i(v_itail)[0]
let i_hi = i(v_itail)[length(i(v_itail))-1]
let itail_lo_pa = 1e12*i_lo
let itail_hi_pa = 1e12*i_hi
let itail_change_pct = 100*(i_hi-i_lo)/i_lo
echo "itail_at_0v2_pa = $&itail_lo_pa"
echo "itail_at_1v0_pa = $&itail_hi_pa"
echo "itail_change_pct = $&itail_change_pct"

* sweep iboost from 0.2 V to 1.0 V
dc v_iboost 0.2 1.0 0.02
let i_lo = i(v_iboost)[0]
let i_hi = i(v_iboost)[length(i(v_iboost))-1]
let iboost_lo_na = 1e9*i_lo
let iboost_hi_na = 1e9*i_hi
let iboost_change_pct = 100*(i_hi-i_lo)/i_lo
echo "iboost_at_0v2_na = $&iboost_lo_na"
echo "iboost_at_1v0_na = $&iboost_hi_na"
echo "iboost_change_pct = $&iboost_change_pct"
.endc

.end
