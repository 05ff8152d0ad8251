KOKSA output DC under a loud lopsided 100 Hz signal, linear microphone
.include ip/koksa.spice
.include benches/mic_linear.spice
.param imic=30u

vsupply vdd 0 {vdd}
.include benches/fixture.spice
.include benches/aux_idle.spice
xdut vdd 0 vref mic out aux dvdd tap1 tap2 tap3 tap4 tap5 tap6 tap7 fast pd koksa
xmic drain tone 0 mic_linear imic={imic} rgate=100meg
vtone tone tone_2 dc 0 ac 1 sin(0 10m 100)
vtone_2 tone_2 0 dc 0 sin(0 5m 200)

* Put time points on the window edges, because ngspice's averages otherwise run up to a
* step past them and read a sliver of the tone as a shift.
vedges edges 0 pwl(0 0 0.4 0 0.5 0 0.6 0)

.options method=gear reltol=1e-4 abstol=1e-14 rshunt=1e14 gmin=1e-15
.control
op
let out_settled = v(out)
.endc
.include benches/guard.spice
.control
* Set 300 mVrms at the output, the second harmonic 6 dB below the fundamental and
* 90 degrees behind it at the output, so that the peaks are lopsided and the mean is zero.
ac lin 1 100 100
let amplitude_1 = 0.3*sqrt(2)/sqrt(1.25)/mag(v(out))
let phase_1 = 180/pi*cph(v(out))
set amplitude_1 = "$&amplitude_1"
set phase_1 = "$&phase_1"
ac lin 1 200 200
let amplitude_2 = 0.5*0.3*sqrt(2)/sqrt(1.25)/mag(v(out))
let phase_source_2 = 2*$phase_1 - 90 - 180/pi*cph(v(out))
echo "tone_v = $amplitude_1"
alter @vtone[sin] = [ 0 $amplitude_1 100 0 0 0 ]
alter @vtone_2[sin] = [ 0 $&amplitude_2 200 0 0 $&phase_source_2 ]

* Play the signal for 0.6 s and average the last ten periods, then the ten before them for the drift.
tran 100u 0.6 0.4 200u
meas tran out_mean avg v(out) from=0.5 to=0.6
meas tran out_before avg v(out) from=0.4 to=0.5
meas tran reference avg v(vref) from=0.5 to=0.6
meas tran out_peak max v(out) from=0.5 to=0.6
meas tran out_trough min v(out) from=0.5 to=0.6
let vout_err_mv = 1000*abs(out_mean - reference)
let shift_mv = 1000*(out_mean - op1.out_settled)
let drift_mv = 1000*(out_mean - out_before)
let peak_v = out_peak - reference
let trough_v = reference - out_trough
echo "vout_err_mv = $&vout_err_mv"
echo "shift_mv = $&shift_mv"
echo "drift_mv = $&drift_mv"
echo "peak_v = $&peak_v"
echo "trough_v = $&trough_v"
.endc
.end
