KOKSA output DC at an auxiliary code with an offset on aux, JFET microphone or none
.include ip/koksa.spice
.include benches/mic_jfet.spice
.param imic=15u with_mic=1 code=7 aux_offset=20m
.csparam with_mic={with_mic}

vsupply vdd 0 {vdd}
.include benches/fixture.spice
.include benches/aux_code.spice
xdut vdd 0 vref mic out aux dvdd tap1 tap2 tap3 tap4 tap5 tap6 tap7 fast pd koksa

* auxiliary source off the reference by the offset
vaux aux 0 {1.2 + aux_offset}

* the bench microphone, or the pad alone
.if (with_mic == 1)
xmic drain tone 0 mic_jfet imic={imic} rgate=100meg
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
op

* void the run unless the sense node and the microphone bias are where they belong
let sense_err = abs(v(mic) - v(vref))
let imic_err = 0
if with_mic gt 0
  let imic_err = abs(i(vmeter) - imic)/imic
end
if sense_err gt 20m or imic_err gt 0.05
  echo "void: sense off by $&sense_err V, microphone current off by $&imic_err"
  quit 1
end

let aux_na = 1e9*i(vaux)
let vout_err_mv = 1000*abs(v(out) - v(vref))
let vout_shift_mv = 1000*(v(out) - v(vref))
let ctl_below_vdd = v(vdd) - v(xdut.ctl)
echo "aux_na = $&aux_na"
echo "vout_err_mv = $&vout_err_mv"
echo "vout_shift_mv = $&vout_shift_mv"
echo "ctl_below_vdd = $&ctl_below_vdd"
.endc
.include benches/taps_guard.spice
.include benches/aux_settled.spice
.end
