KOKSA output DC under a loud 100 Hz tone, linear microphone
.include ip/koksa.spice
.include benches/mic_linear.spice
.param imic=30u

vsupply vdd 0 {vdd}
.include benches/fixture.spice
.include benches/aux_idle.spice
xdut vdd 0 vref mic out aux dvdd tap1 tap2 tap3 tap4 tap5 tap6 tap7 fast pd koksa
xmic drain tone 0 mic_linear imic={imic} rgate=100meg
vtone tone 0 dc 0 ac 1 sin(0 10m 100)

* Put time points on the window edges, because ngspice's averages otherwise run up to a
* step past them and read a sliver of the tone as a shift.
vedges edges 0 pwl(0 0 0.2 0 0.3 0 0.4 0)

.options method=gear reltol=1e-4 abstol=1e-14 rshunt=1e14 gmin=1e-15
.control
op
let out_settled = v(out)
.endc
.include benches/guard.spice
.control
* set the tone for 300 mVrms at the output
ac lin 1 100 100
let gain = mag(v(out))
let amplitude = 0.3*sqrt(2)/gain
echo "tone_v = $&amplitude"
alter @vtone[sin] = [ 0 $&amplitude 100 ]

* Play the tone for 0.4 s and average the last ten periods, then the ten before them for the drift.
tran 100u 0.4 0.2 200u
meas tran out_mean avg v(out) from=0.3 to=0.4
meas tran out_before avg v(out) from=0.2 to=0.3
meas tran reference avg v(vref) from=0.3 to=0.4
meas tran out_peak max v(out) from=0.3 to=0.4
meas tran out_trough min v(out) from=0.3 to=0.4
let vout_err_mv = 1000*abs(out_mean - reference)
let shift_mv = 1000*(out_mean - op1.out_settled)
let drift_mv = 1000*(out_mean - out_before)
let swing_v = out_peak - out_trough
echo "vout_err_mv = $&vout_err_mv"
echo "shift_mv = $&shift_mv"
echo "drift_mv = $&drift_mv"
echo "swing_v = $&swing_v"
.endc
.end
