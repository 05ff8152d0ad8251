* koksa_bias start-up from supply ramps
.include ip/koksa_bias.spice
.include ip/koksa_opamp.spice
.include ip/koksa_cancel.spice
.include ip/koksa_ota.spice

* Give each supply its full value as a DC value, so that the operating point is taken at full
* supply while the transient, which skips it, ramps from 0 V.
vdd_fast vdd_fast 0 dc {vdd} pwl(0 0 1u {vdd})
vdd_slow vdd_slow 0 dc {vdd} pwl(0 0 10m {vdd})
vreference vref_in 0 1.2

* 1 us ramp
xbias_fast vdd_fast 0 iop_fast icas_fast itail_fast iboost_fast ifast_fast 0 vdd_fast koksa_bias
rref_fast vref_in vref_fast 1k    ; source resistance of the bench reference
vm_iop_fast iop_load_fast iop_fast 0
vm_icas_fast icas_load_fast icas_fast 0
vm_itail_fast itail_fast itail_load_fast 0
vm_iboost_fast iboost_fast iboost_load_fast 0
xamp_fast vdd_fast 0 vref_fast amp_fast amp_fast iop_load_fast koksa_opamp
xcancel_fast vdd_fast 0 vdd_fast vref_fast icas_load_fast koksa_cancel
xota_fast vdd_fast 0 vref_fast amp_fast vref_fast vdd_fast itail_load_fast iboost_load_fast ifast_fast 0 vdd_fast 0 vdd_fast koksa_ota

* 10 ms ramp
xbias_slow vdd_slow 0 iop_slow icas_slow itail_slow iboost_slow ifast_slow 0 vdd_slow koksa_bias
rref_slow vref_in vref_slow 1k    ; source resistance of the bench reference
vm_iop_slow iop_load_slow iop_slow 0
vm_icas_slow icas_load_slow icas_slow 0
vm_itail_slow itail_slow itail_load_slow 0
vm_iboost_slow iboost_slow iboost_load_slow 0
xamp_slow vdd_slow 0 vref_slow amp_slow amp_slow iop_load_slow koksa_opamp
xcancel_slow vdd_slow 0 vdd_slow vref_slow icas_load_slow koksa_cancel
xota_slow vdd_slow 0 vref_slow amp_slow vref_slow vdd_slow itail_load_slow iboost_load_slow ifast_slow 0 vdd_slow 0 vdd_slow koksa_ota

* Steer the operating point to the running state, because the unstarted state is a solution too.
.nodeset v(xbias_fast.ngate)=0.56 v(xbias_fast.nstack)=1.28 v(xbias_fast.pgate)={vdd-0.86}
+ v(xbias_fast.ratio_drain)=0.56 v(xbias_fast.ratio_source)=0.044 v(xbias_fast.kick)={vdd}
+ v(xbias_fast.nbias)=0.56 v(xbias_fast.cas_line)=0.8 v(xbias_fast.cbias)=0.8
+ v(xbias_fast.tail1)={vdd-0.65} v(xbias_fast.tail2)=0.43 v(xbias_fast.tail3)={vdd-0.47}
+ v(xbias_fast.iop_mid)=0.18 v(xbias_fast.icas_mid)=0.18
.nodeset v(xbias_slow.ngate)=0.56 v(xbias_slow.nstack)=1.28 v(xbias_slow.pgate)={vdd-0.86}
+ v(xbias_slow.ratio_drain)=0.56 v(xbias_slow.ratio_source)=0.044 v(xbias_slow.kick)={vdd}
+ v(xbias_slow.nbias)=0.56 v(xbias_slow.cas_line)=0.8 v(xbias_slow.cbias)=0.8
+ v(xbias_slow.tail1)={vdd-0.65} v(xbias_slow.tail2)=0.43 v(xbias_slow.tail3)={vdd-0.47}
+ v(xbias_slow.iop_mid)=0.18 v(xbias_slow.icas_mid)=0.18
.options method=gear reltol=1e-4 itl1=1000

.control
echo "bias_startup: operating point at full supply"
op

* void the run unless both copies sit in the running state
let iref_fast = @n.xbias_fast.xmn_ratio.nsg13_hv_nmos[ids]
let iref_slow = @n.xbias_slow.xmn_ratio.nsg13_hv_nmos[ids]
let kick_floor = v(vdd_fast) - 0.5
if iref_fast lt 0.5e-6 or iref_slow lt 0.5e-6 or v(xbias_fast.kick) lt kick_floor or v(xbias_slow.kick) lt kick_floor
  echo "bias_startup void: operating point is not the running state (iref $&iref_fast, $&iref_slow A)"
  quit 1
end

* keep the settled currents
let settled_iop = i(vm_iop_fast)
let settled_icas = i(vm_icas_fast)
let settled_itail = i(vm_itail_fast)
let settled_iboost = i(vm_iboost_fast)
let mirror_pct = 100*abs(i(vm_iop_slow) - settled_iop)/settled_iop
let iop_ua = 1e6*settled_iop
let icas_ua = 1e6*settled_icas
let itail_pa = 1e12*settled_itail
let iboost_na = 1e9*settled_iboost
echo "settled_iop_ua = $&iop_ua"
echo "settled_icas_ua = $&icas_ua"
echo "settled_itail_pa = $&itail_pa"
echo "settled_iboost_na = $&iboost_na"
set settled = ( $&settled_iop $&settled_icas $&settled_itail $&settled_iboost )
if mirror_pct gt 0.01
  echo "bias_startup void: the two copies settle apart ($&mirror_pct %)"
  quit 1
end

* ramp both supplies from 0 V
echo "bias_startup: 30 ms from a 1 us and a 10 ms supply ramp"
save i(vm_iop_fast) i(vm_icas_fast) i(vm_itail_fast) i(vm_iboost_fast)
+ i(vm_iop_slow) i(vm_icas_slow) i(vm_itail_slow) i(vm_iboost_slow)
tran 1u 30m 0 20u uic

* void the run unless the slow copy was still off at 1 ms
let early = 1
meas tran early find i(vm_iop_slow) at=1m
if early gt 0.5*$settled[1]
  echo "bias_startup void: the transient did not start from 0 V (iop $&early A at 1 ms)"
  quit 1
end

* compare the last millisecond with the settled currents
let err_pct = 0
foreach ramp _fast _slow
  let worst = 0
  let index = 1
  foreach out iop icas itail iboost
    let final = -1e3
    meas tran final avg i(vm_$out$ramp) from=29m to=30m
    if final lt -1
      echo "bias_startup void: no average of $out on ramp$ramp"
      quit 1
    end
    let target = $settled[$&index]
    let error = 100*abs(final - target)/target
    echo "err_pct_$out$ramp = $&error"
    if error gt worst
      let worst = error
    end
    let index = index + 1
  end
  echo "err_pct$ramp = $&worst"
  if worst gt err_pct
    let err_pct = worst
  end
end
echo "err_pct = $&err_pct"
.endc

.end
