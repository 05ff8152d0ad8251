* fast-loop transimpedance, linear microphone
.include benches/mic_linear.spice

vsupply vdd 0 {vdd}
.include benches/fixture.spice
.include benches/aux_idle.spice
xdut vdd 0 vref mic out aux dvdd tap1 tap2 tap3 tap4 tap5 tap6 tap7 fast pd koksa
xmic drain tone 0 mic_linear imic={imic} rgate=100meg
vtone tone 0 0
iinject 0 mic dc 0 ac 1

.options reltol=1e-4 abstol=1e-14 rshunt=1e14 gmin=1e-15
.control
op
.endc
.include benches/guard.spice
.control
* record the transimpedance from the sense node to the output
ac dec 40 1 1meg
let z_ohm = mag(v(out))
set wr_singlescale
set wr_vecnames
wrdata fast.txt z_ohm
.endc
.end
