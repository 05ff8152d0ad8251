* THD against level in steps, linear microphone driven up to clipping
.include benches/mic_linear.spice

vsupply vdd 0 {vdd}
.include benches/fixture.spice
.include benches/aux_idle.spice
xdut vdd 0 vref mic out aux dvdd tap1 tap2 tap3 tap4 tap5 tap6 tap7 fast pd koksa
xmic drain tone 0 mic_linear imic={imic} rgate=100meg

* Step the tone's level every three periods, at its zero crossings, so that no step reaches
* the microphone's gate or the servo.
vscale scale 0 dc 0
vstair stair 0 pwl(0 0.75 3m 0.75 3.001m 0.8 6m 0.8 6.001m 0.82 9m 0.82 9.001m 0.84 12m 0.84
+ 12.001m 0.86 15m 0.86 15.001m 0.88 18m 0.88 18.001m 0.9 21m 0.9 21.001m 0.93 24m 0.93 24.001m
+ 0.96 27m 0.96 27.001m 1.0 30m 1.0 30.001m 1.3 33m 1.3)
vac tone_ac 0 dc 0 ac 1
btone tone tone_ac v=v(scale)*v(stair)*sin(2*pi*1k*time)

.options method=gear reltol=1e-4 abstol=1e-14 rshunt=1e14 gmin=1e-15
.control
op
.endc
.include benches/guard.spice
.control
* scale the stair to Vrms at the output, as if it did not clip
ac lin 1 1k 1k
let scale = sqrt(2)/mag(v(out))
alter vscale dc = $&scale

* record every step
tran 2u 33m 0 3u
let out = v(out)
set wr_singlescale
set wr_vecnames
wrdata clip.txt out
.endc
.end
