* KOKSA level shifter

.subckt koksa_shifter vdd vss dvdd in out out_n

* invert the logic input on dvdd
xm_inv_n in_n in vss  vss  sg13_lv_nmos w=0.5u l=0.13u   ; drives two HV gates only
xm_inv_p in_n in dvdd dvdd sg13_lv_pmos w=1u   l=0.13u

* pull one side of the latch down from dvdd, out high when in is high
* The pull-downs see only dvdd on their gates, 0.28 V of overdrive at ss, 0 C and 1.08 V, so
* they are wide and the cross-coupled loads are long and narrow, to win by a factor of ten.
* The switch gate hangs on the latch itself: it only needs to settle within a clock. The latch's
* other side is the complement, for blocks that need both levels.
xm_pull    out_n in   vss vss sg13_hv_nmos w=4u   l=0.45u
xm_pull_n  out   in_n vss vss sg13_hv_nmos w=4u   l=0.45u
xm_load    out_n out   vdd vdd sg13_hv_pmos w=0.3u l=1.2u
xm_load_n  out   out_n vdd vdd sg13_hv_pmos w=0.3u l=1.2u
.ends koksa_shifter
