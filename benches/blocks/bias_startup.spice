* koksa_bias start-up from supply ramps
.include ip/koksa_bias.spice
.include ip/koksa_opamp.spice
.include ip/koksa_cancel.spice
.include ip/koksa_ota.spice

* load each output with its next stage
* The op-amp runs as a follower and the servo sees its output at the reference. ctl is tied to vdd,
* as at power-up, which turns the cancellation source off and leaves its bias input as in use.
.subckt bias_loads vdd vref iop icas itail iboost
xamp vdd 0 vref amp_out amp_out iop koksa_opamp
xcancel vdd 0 vdd vref icas koksa_cancel
xota vdd 0 vref amp_out vref vdd itail iboost ifast 0 vdd 0 vdd koksa_ota
.ends bias_loads

vreference vref_in 0 1.2

* ramp 1: 1 us
vdd1 vdd1 0 pwl(0 0 1u {vdd})
xbias1 vdd1 0 iop1 icas1 itail1 iboost1 ifast1 0 vdd1 koksa_bias
rref1 vref_in vref1 1k    ; source resistance of the bench reference
vm_iop1 iop_load1 iop1 0
vm_icas1 icas_load1 icas1 0
vm_itail1 itail1 itail_load1 0
vm_iboost1 iboost1 iboost_load1 0
xload1 vdd1 vref1 iop_load1 icas_load1 itail_load1 iboost_load1 bias_loads

* ramp 2: 100 us
vdd2 vdd2 0 pwl(0 0 100u {vdd})
xbias2 vdd2 0 iop2 icas2 itail2 iboost2 ifast2 0 vdd2 koksa_bias
rref2 vref_in vref2 1k    ; source resistance of the bench reference
vm_iop2 iop_load2 iop2 0
vm_icas2 icas_load2 icas2 0
vm_itail2 itail2 itail_load2 0
vm_iboost2 iboost2 iboost_load2 0
xload2 vdd2 vref2 iop_load2 icas_load2 itail_load2 iboost_load2 bias_loads

* ramp 3: 10 ms
vdd3 vdd3 0 pwl(0 0 10m {vdd})
xbias3 vdd3 0 iop3 icas3 itail3 iboost3 ifast3 0 vdd3 koksa_bias
rref3 vref_in vref3 1k    ; source resistance of the bench reference
vm_iop3 iop_load3 iop3 0
vm_icas3 icas_load3 icas3 0
vm_itail3 itail3 itail_load3 0
vm_iboost3 iboost3 iboost_load3 0
xload3 vdd3 vref3 iop_load3 icas_load3 itail_load3 iboost_load3 bias_loads

.options method=gear reltol=1e-4

.control
echo "running 25 ms from ramps of 1 us, 100 us and 10 ms"
save i(vm_iop1) i(vm_icas1) i(vm_itail1) i(vm_iboost1) i(vm_iop2) i(vm_icas2) i(vm_itail2) i(vm_iboost2)
+ i(vm_iop3) i(vm_icas3) i(vm_itail3) i(vm_iboost3)
tran 1u 25m 0 20u uic

* find when each output last crosses 90 % of its final value
* Every meas result is preset to a value it cannot take, because a failed meas keeps the old one.
foreach k 1 2 3
  let iop_final = -1
  meas tran iop_final avg i(vm_iop$k) from=24m to=25m
  if iop_final lt 0.5e-6
    echo "bias_startup void: ramp $k did not start the reference"
    quit 1
  end
  foreach out iop icas itail iboost
    let final = -1
    meas tran final avg i(vm_$out$k) from=24m to=25m
    let level = 0.9*final
    let t90 = -1
    meas tran t90 when i(vm_$out$k)=$&level cross=last
    if final lt 0 or t90 lt 0
      echo "bias_startup void: no 90 % crossing of $out on ramp $k"
      quit 1
    end
    let t90_us = 1e6*t90
    echo "t90_us_$out$k = $&t90_us"
  end
end
let itail_final = -1
meas tran itail_final avg i(vm_itail3) from=24m to=25m
let iop_ua = 1e6*iop_final
let itail_pa = 1e12*itail_final
echo "iop_ua = $&iop_ua"
echo "itail_pa = $&itail_pa"

* Sweep the supply slowly from near 0 V. The first point has no regular
* operating point and falls back to a transient one, which is the unpowered
* state, so the warnings it prints are expected.
echo "sweeping vdd1 from 0.02 V to 3 V"
dc vdd1 0.02 3.0 0.02
let iop_top = -1
let iop_26 = -1
let vdd_half = -1
meas dc iop_top find i(vm_iop1) at=2.99999
let half = 0.5*iop_top
meas dc vdd_half when i(vm_iop1)=$&half cross=1
meas dc iop_26 find i(vm_iop1) at=2.6
if iop_26 lt 0.5e-6 or vdd_half lt 0
  echo "bias_startup void: the slow sweep did not start the reference"
  quit 1
end
let iop_sweep_ua = 1e6*iop_26
echo "sweep_iop_at_2v6_ua = $&iop_sweep_ua"
echo "sweep_vdd_at_half_iop = $&vdd_half"
.endc

.end
