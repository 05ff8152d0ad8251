* 1 kHz output amplitude, bench microphone
.include benches/mic_jfet.spice

vsupply vdd 0 {vdd}
.include benches/fixture.spice
.include benches/aux_idle.spice
xdut vdd 0 vref mic out aux dvdd tap1 tap2 tap3 tap4 tap5 tap6 tap7 fast pd koksa
xmic drain tone 0 mic_jfet imic={imic} rgate=100meg
vtone tone 0 dc 0 ac 1 sin(0 10m 1k)

.options method=gear reltol=1e-4 abstol=1e-14 rshunt=1e14 gmin=1e-15
.control
op
.endc
.include benches/guard.spice
.control
* set the tone for about 300 mVrms at the output
ac lin 1 1k 1k
let amplitude = 0.3*sqrt(2)/mag(v(out))
echo "tone_v = $&amplitude"
alter @vtone[sin] = [ 0 $&amplitude 1k ]

* record the last ten of thirty periods
tran 2u 30m 19.9m 5u
let out = v(out)
let source = v(xmic.s)
set wr_singlescale
set wr_vecnames
wrdata tone.txt out source
.endc
.end
