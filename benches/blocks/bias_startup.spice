* koksa_bias start-up from supply ramps

.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vsupply=2.8

.include ip/koksa_bias.spice

.subckt bias_loads vdd iop icas itail
xload_iop iop iop vdd vdd sg13_hv_pmos w=8u l=4u
xload_icas1 icas icas icas_mid icas_mid sg13_hv_pmos w=2u l=4u
xload_icas2 icas_mid icas_mid vdd vdd sg13_hv_pmos w=2u l=4u
xload_itail itail itail 0 0 sg13_hv_nmos w=1u l=20u
.ends bias_loads

* ramp 1: 1 us
vdd1 vdd1 0 pwl(0 0 1u {vsupply})
xbias1 vdd1 0 iop1 icas1 itail1 koksa_bias
vm_iop1 iop_load1 iop1 0
vm_icas1 icas_load1 icas1 0
vm_itail1 itail1 itail_load1 0
xload1 vdd1 iop_load1 icas_load1 itail_load1 bias_loads

* ramp 2: 100 us
vdd2 vdd2 0 pwl(0 0 100u {vsupply})
xbias2 vdd2 0 iop2 icas2 itail2 koksa_bias
vm_iop2 iop_load2 iop2 0
vm_icas2 icas_load2 icas2 0
vm_itail2 itail2 itail_load2 0
xload2 vdd2 iop_load2 icas_load2 itail_load2 bias_loads

* ramp 3: 10 ms
vdd3 vdd3 0 pwl(0 0 10m {vsupply})
xbias3 vdd3 0 iop3 icas3 itail3 koksa_bias
vm_iop3 iop_load3 iop3 0
vm_icas3 icas_load3 icas3 0
vm_itail3 itail3 itail_load3 0
xload3 vdd3 iop_load3 icas_load3 itail_load3 bias_loads

.options method=gear reltol=1e-4

.control
echo "running 25 ms from ramps of 1 us, 100 us and 10 ms"
save i(vm_iop1) i(vm_icas1) i(vm_itail1) i(vm_iop2) i(vm_icas2) i(vm_itail2) i(vm_iop3) i(vm_icas3) i(vm_itail3)
tran 1u 25m 0 20u uic

* find when each output last crosses 90 % of its final value
foreach k 1 2 3
  meas tran iop_final avg i(vm_iop$k) from=24m to=25m
  if iop_final < 0.5e-6
    echo "bias_startup void: ramp $k did not start the reference"
    quit 1
  end
  foreach out iop icas itail
    meas tran final avg i(vm_$out$k) from=24m to=25m
    let level = 0.9*final
    meas tran t90 when i(vm_$out$k)=$&level cross=last
    let t90_us = 1e6*t90
    echo "t90_us_$out$k = $&t90_us"
  end
end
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
meas dc iop_top find i(vm_iop1) at=2.99999
let half = 0.5*iop_top
meas dc vdd_half when i(vm_iop1)=$&half cross=1
meas dc iop_26 find i(vm_iop1) at=2.6
let iop_sweep_ua = 1e6*iop_26
if iop_26 < 0.5e-6
  echo "bias_startup void: the slow sweep did not start the reference"
  quit 1
end
echo "sweep_iop_at_2v6_ua = $&iop_sweep_ua"
echo "sweep_vdd_at_half_iop = $&vdd_half"
.endc

.end
