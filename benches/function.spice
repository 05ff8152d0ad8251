KOKSA function, supply ramp and 1 kHz tone
.include ip/koksa.spice
.include benches/mic_jfet.spice
.param imic=30u
.param vg_settled={-(120p*1.2 + 160p*imic*20k)/1n}
.param vg_start=0 tone_amp=0 tone_start=0.45
.csparam vg_settled={vg_settled}

* supply and reference ramp from 0 V
vsupply vdd 0 pwl(0 0 1m {vdd})
vreference vref_in 0 pwl(0 0 1m 1.2)
rreference vref_in vref 1k
.include benches/aux_idle.spice

* preamplifier, microphone and load
xdut vdd 0 vref mic out aux dvdd tap1 tap2 tap3 tap4 tap5 tap6 tap7 fast pd koksa
vmeter mic drain 0
xmic drain tone 0 mic_jfet imic={imic} vg0={vg_start}
vtone tone 0 sin(0 {tone_amp} 1k {tone_start})
cload out 0 100p

.options method=gear reltol=1e-4 abstol=1e-14 rshunt=1e14 gmin=1e-15
.control
set wr_singlescale
set wr_vecnames

* start from a discharged microphone, gate at 0 V
tran 200u 0.6 0 200u
let out = v(out)
wrdata cold.txt out
destroy all

* start again with the gate charged to its settled bias, then play the tone
alterparam vg_start = $&vg_settled
alterparam tone_amp = 16m
reset

* Cap the step at 200 us only, because the truncation error keeps about 28 points a tone
* period, and the servo's slow start before the tone needs no finer step.
tran 40u 0.6 0.57 200u
let out = v(out)
let source = v(xmic.s)
let imic = i(vmeter)
wrdata warm.txt out source imic
.endc
.include benches/taps_guard.spice
.end
