* Operating-point guard
.control
* void the run on a false operating point, which silently reads as the power-up state
let sense_err = abs(v(mic) - v(vref))
let out_err = abs(v(out) - v(vref))
let imic_err = abs(i(vmeter) - imic)/imic
if sense_err gt 20m or out_err gt 100m or imic_err gt 0.05
  echo "void: sense off by $&sense_err V, out off by $&out_err V, microphone current off by $&imic_err"
  quit 1
end
.endc
.include benches/taps_guard.spice
