KOKSA output DC under a loud 10 kHz tone, linear microphone
.include ip/koksa.spice
.include benches/mic_linear.spice
.param imic=30u

vsupply vdd 0 {vdd}
.include benches/fixture.spice
.include benches/aux_idle.spice
xdut vdd 0 vref mic out aux dvdd tap1 tap2 tap3 tap4 tap5 tap6 tap7 koksa
xmic drain tone 0 mic_linear imic={imic} rgate=100meg
vtone tone 0 dc 0 ac 1 sin(0 10m 10k)

.options method=gear reltol=1e-4 abstol=1e-14 rshunt=1e14 gmin=1e-15
.control
op
let out_settled = v(out)
.endc
.include benches/guard.spice
.control
* set the tone for 300 mVrms at the output
ac lin 1 10k 10k
let gain = mag(v(out))
let amplitude = 0.3*sqrt(2)/gain
echo "tone_v = $&amplitude"
alter @vtone[sin] = [ 0 $&amplitude 10k ]

* Play the tone for five servo time constants, then average the last hundred periods.
tran 1u 100m 89m 2u
meas tran out_mean avg v(out) from=90m to=100m
meas tran reference avg v(vref) from=90m to=100m
let vout_err_mv = 1000*abs(out_mean - reference)
let shift_mv = 1000*(out_mean - op1.out_settled)
echo "vout_err_mv = $&vout_err_mv"
echo "shift_mv = $&shift_mv"
.endc
.end
