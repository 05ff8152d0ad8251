* output noise density, linear microphone
.include benches/mic_linear.spice

vsupply vdd 0 {vdd}
.include benches/fixture.spice
.include benches/aux_idle.spice
xdut vdd 0 vref mic out aux dvdd tap1 tap2 tap3 tap4 tap5 tap6 tap7 fast pd koksa
xmic drain tone 0 mic_linear imic={imic} rgate=100meg
vtone tone 0 0 ac 1

.options reltol=1e-4 abstol=1e-14 rshunt=1e14 gmin=1e-15
.control
op
.endc
.include benches/guard.spice
.control
* record the output density from 10 Hz to 100 kHz
noise v(out) vtone dec 20 10 100k
setplot noise1
let density = onoise_spectrum
set wr_singlescale
set wr_vecnames
wrdata noise.txt density
.endc
.end
