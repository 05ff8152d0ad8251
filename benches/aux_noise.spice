KOKSA output noise at an auxiliary code, linear microphone or none
.include ip/koksa.spice
.include benches/mic_linear.spice
.param imic=30u with_mic=1 code=7
.csparam with_mic={with_mic}

vsupply vdd 0 {vdd}
.include benches/fixture.spice
.include benches/aux_code.spice
xdut vdd 0 vref mic out aux dvdd tap1 tap2 tap3 tap4 tap5 tap6 tap7 fast pd koksa

* auxiliary source at the reference through 0 ohm, so the tap string's own noise counts
vaux aux 0 dc 1.2 ac 1

* the linear microphone, or the pad alone
.if (with_mic == 1)
xmic drain tone 0 mic_linear imic={imic} rgate=100meg
.else
cpad drain 0 5p
* Start Newton near the state without a microphone, where ctl sits about 0.6 V below vdd.
.nodeset v(out)=1.2 v(mic)=1.2 v(xdut.ctl)={vdd - 0.6}
.endif
vtone tone 0 0

.options reltol=1e-4 abstol=1e-14 rshunt=1e14 gmin=1e-15
.control
* Without the microphone Newton circles about 0.1 mV around the point, so these runs take
* looser tolerances, which .ac and .noise use for the operating point alone. ngspice applies
* .options even inside a false .if, so they are set here.
if with_mic eq 0
  option reltol=1e-3 abstol=1e-10
end
set aux_acmag = 1
op
let aux_na = 1e9*i(vaux)
echo "aux_na = $&aux_na"
.endc
.include benches/aux_guard.spice
.control
* integrate 100 Hz to 10 kHz
noise v(out) vaux dec 25 100 10k 1000
let vn_uvrms = 1e6*onoise_total
echo "vn_uvrms = $&vn_uvrms"
print all > contributors.txt
.endc
.end
