* Operating-point fallback without a microphone
.control
* Without the microphone the servo settles over about a second, so the transient fallback
* runs 1.5 s there.
if with_mic eq 0
  optran 1 1 1 50u 1.5 0
end
.endc
