* Operating-point fallback
.control
* Fall back on a 600 ms transient if Newton fails. The gate's 100 Mohm settles the
* microphone's bias within it, and moves nothing at the frequencies these benches judge.
optran 1 1 1 50u 600m 0
.endc
