* Operating-point guard with the auxiliary input
.control
* void a false operating point, with the microphone's current checked only where it is fitted
let sense_err = abs(v(mic) - v(vref))
let out_err = abs(v(out) - v(vref))
let imic_err = 0
if with_mic gt 0
  let imic_err = abs(i(vmeter) - imic)/imic
end
if sense_err gt 20m or out_err gt 100m or imic_err gt 0.05
  echo "void: sense off by $&sense_err V, out off by $&out_err V, microphone current off by $&imic_err"
  quit 1
end
.endc
.include benches/taps_guard.spice
.include benches/aux_settled.spice
