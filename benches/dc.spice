KOKSA settled output DC
.include ip/koksa.spice
.include benches/mic_jfet.spice
.param imic=30u

vsupply vdd 0 {vdd}
.include benches/fixture.spice
.include benches/aux_idle.spice
xdut vdd 0 vref mic out aux dvdd tap1 tap2 tap3 tap4 tap5 tap6 tap7 fast pd koksa
xmic drain tone 0 mic_jfet imic={imic} rgate=100meg
vtone tone 0 0

.options reltol=1e-4 abstol=1e-14 rshunt=1e14 gmin=1e-15
.control
op

* void the run unless the sense node and the microphone bias are where they belong
let sense_err = abs(v(mic) - v(vref))
let imic_err = abs(i(vmeter) - imic)/imic
if sense_err gt 20m or imic_err gt 0.05
  echo "void: sense off by $&sense_err V, microphone current off by $&imic_err"
  quit 1
end

let vout_err_mv = 1000*abs(v(out) - v(vref))
echo "vout_err_mv = $&vout_err_mv"
let sense_err_mv = 1000*sense_err
echo "sense_err_mv = $&sense_err_mv"
.endc
.include benches/taps_guard.spice
.end
