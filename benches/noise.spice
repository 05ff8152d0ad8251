KOKSA output noise, linear microphone
.include ip/koksa.spice
.include benches/mic_linear.spice
.param imic=30u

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
* integrate 100 Hz to 10 kHz, and keep each generator's share for the post
noise v(out) vtone dec 25 100 10k 1000
let vn_uvrms = 1e6*onoise_total
echo "vn_uvrms = $&vn_uvrms"
print all > contributors.txt
.endc
.end
