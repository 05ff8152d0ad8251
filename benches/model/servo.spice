* closed-loop response from the buffer's source voltage, bench microphone
.include benches/mic_jfet.spice

vsupply vdd 0 {vdd}
.include benches/fixture.spice
.include benches/aux_idle.spice
xdut vdd 0 vref mic out aux dvdd tap1 tap2 tap3 tap4 tap5 tap6 tap7 fast pd koksa
xmic drain tone 0 mic_jfet imic={imic} rgate=100meg
vtone tone 0 dc 0 ac 1

.options reltol=1e-4 abstol=1e-14 rshunt=1e14 gmin=1e-15
.control
op
.endc
.include benches/guard.spice
.control
* record the gain from the source voltage to the output
ac dec 40 0.1 1meg
let gain = mag(v(out)/v(xmic.s))
set wr_singlescale
set wr_vecnames
wrdata servo.txt gain
.endc
.end
