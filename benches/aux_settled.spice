* Settled-state check without a microphone
.control
* Without the microphone the servo runs near half its low corner, so a transient fallback
* may hand over a state that is still moving. Void the run unless out holds within 2 mV
* over 40 ms from the operating point, and print the low corner from aux to out. The bench
* sets aux_acmag to the AC magnitude that vaux must keep afterwards.
if with_mic eq 0
  tran 200u 40m 0 200u
  let out_all = v(out)
  let drift = abs(out_all[length(out_all) - 1] - out_all[0])
  let drift_mv = 1000*drift
  echo "drift_mv = $&drift_mv"
  if drift gt 2m
    echo "void: out drifts $&drift_mv mV in 40 ms from the operating point"
    quit 1
  end
  alter @vaux[acmag] = 1
  ac dec 20 0.1 2k
  let response_db = db(v(out))
  meas ac gain_1k find response_db at=1k
  let corner_db = gain_1k - 3
  meas ac corner_at when response_db=$&corner_db rise=1
  let f_low_hz = corner_at
  echo "f_low_hz = $&f_low_hz"
  alter @vaux[acmag] = $aux_acmag
end
.endc
