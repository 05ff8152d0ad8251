KOKSA servo OTA, rectification of a loud 10 kHz tone
.param ctl_v=1.1 amp=0.4243
.param imic=30u gc=50u rf=200k vsg_c=1.1
.include ip/koksa_ota.spice

* input pair without the divider and low-pass
* Keep these sizes in step with the block, which this copy stands in for.
.subckt bare_core vdd vss vref out ctl itail
xm_tail_ref itail itail vss vss sg13_hv_nmos w=10u l=20u ng=10
xm_tail tail itail vss vss sg13_hv_nmos w=16u l=20u ng=16
xm_in_ref mirror vref tail vss sg13_hv_nmos w=2u l=40u ng=1
xm_in_out ctl out tail vss sg13_hv_nmos w=2u l=40u ng=1
xm_load_ref mirror mirror vdd vdd sg13_hv_pmos w=2u l=20u ng=1
xm_load ctl mirror vdd vdd sg13_hv_pmos w=2u l=20u ng=1
.ends bare_core

* supplies and reference
vsupply vdd 0 {vdd}
vref vref 0 1.2

* bias emulation, PTAT over rppd
b_tail vdd itail i={75p*260/rsh_rppd}*(temper+273.15)/300.15
b_tail_bare vdd itail_bare i={75p*260/rsh_rppd}*(temper+273.15)/300.15
b_boost vdd iboost i={1n*260/rsh_rppd}*(temper+273.15)/300.15

* 300 mVrms tone on out, both outputs held
vout out 0 dc 1.2 sin(1.2 {amp} 10k)
vctl ctl 0 {ctl_v}
vctl_bare ctl_bare 0 {ctl_v}
x1 vdd 0 vref out vref ctl itail iboost ifast 0 vdd 0 vdd koksa_ota
x2 vdd 0 vref out ctl_bare itail_bare bare_core

* closed servo loops around both, ideal cancellation source
vtone tone 0 dc 0 sin(0 {amp} 10k)
b_loop out_loop 0 v=v(vref)+{rf}*({imic}-{gc}*(v(vdd)-v(ctl_loop)-{vsg_c}))+v(tone)
b_loop_bare out_loop_bare 0 v=v(vref)+{rf}*({imic}-{gc}*(v(vdd)-v(ctl_loop_bare)-{vsg_c}))+v(tone)
x3 vdd 0 vref out_loop vref ctl_loop itail_loop iboost_loop ifast_loop 0 vdd 0 vdd koksa_ota
x4 vdd 0 vref out_loop_bare ctl_loop_bare itail_loop_bare bare_core
c_int_bare ctl_loop_bare vdd 100p
b_tail_loop vdd itail_loop i={75p*260/rsh_rppd}*(temper+273.15)/300.15
b_tail_loop_bare vdd itail_loop_bare i={75p*260/rsh_rppd}*(temper+273.15)/300.15
b_boost_loop vdd iboost_loop i={1n*260/rsh_rppd}*(temper+273.15)/300.15

.options method=gear reltol=1e-4 abstol=1e-14 rshunt=1e14
.control
echo "ota_treble: transconductance"
dc vout 1.195 1.205 1m
let gm = -deriv(i(vctl))
let gm_bare = -deriv(i(vctl_bare))
meas dc gm_s find gm at=1.2
meas dc gm_bare_s find gm_bare at=1.2
set gm_s = "$&gm_s"
set gm_bare_s = "$&gm_bare_s"

echo "ota_treble: tone"
tran 1u 100m 0 1u
meas tran i_tone avg i(vctl) from=3m to=5m
meas tran i_tone_bare avg i(vctl_bare) from=3m to=5m
meas tran out_tone avg v(out_loop) from=90m to=100m
meas tran out_tone_bare avg v(out_loop_bare) from=90m to=100m
meas tran out_early_bare avg v(out_loop_bare) from=70m to=80m
let drift_bare_mv = 1e3*(out_tone_bare - out_early_bare)
echo "loop_drift_unfiltered_mv = $&drift_bare_mv"
set out_tone = "$&out_tone"
set out_tone_bare = "$&out_tone_bare"
set i_tone = "$&i_tone"
set i_tone_bare = "$&i_tone_bare"

echo "ota_treble: no tone"
alterparam amp=0
reset
tran 1u 100m 0 1u
meas tran i_quiet avg i(vctl) from=3m to=5m
meas tran i_quiet_bare avg i(vctl_bare) from=3m to=5m
meas tran out_quiet avg v(out_loop) from=90m to=100m
meas tran out_quiet_bare avg v(out_loop_bare) from=90m to=100m

* The servo moves out until the mean current is back to zero, so the shift
* of the mean output is the current change over G_m.
let di_pa = 1e12*($i_tone - i_quiet)
let di_bare_pa = 1e12*($i_tone_bare - i_quiet_bare)
let shift_mv = -1e3*($i_tone - i_quiet)/$gm_s
let shift_bare_mv = -1e3*($i_tone_bare - i_quiet_bare)/$gm_bare_s
echo "mean_current_shift_pa = $&di_pa"
echo "mean_out_shift_mv = $&shift_mv"
echo "mean_current_shift_unfiltered_pa = $&di_bare_pa"
echo "mean_out_shift_unfiltered_mv = $&shift_bare_mv"
let loop_shift_mv = 1e3*($out_tone - out_quiet)
let loop_shift_bare_mv = 1e3*($out_tone_bare - out_quiet_bare)
echo "loop_out_shift_mv = $&loop_shift_mv"
echo "loop_out_shift_unfiltered_mv = $&loop_shift_bare_mv"
.endc
.end
