KOKSA THD at 300 mVrms, linear microphone
.include ip/koksa.spice
.include benches/mic_linear.spice
.param imic=30u

vsupply vdd 0 {vdd}
.include benches/fixture.spice
.include benches/aux_idle.spice
xdut vdd 0 vref mic out aux dvdd tap1 tap2 tap3 tap4 tap5 tap6 tap7 fast pd koksa
xmic drain tone 0 mic_linear imic={imic} rgate=100meg
vtone tone 0 dc 0 ac 1 sin(0 10m 1k)

.options method=gear reltol=1e-4 abstol=1e-14 rshunt=1e14 gmin=1e-15
.control
op
.endc
.include benches/guard.spice
.control
* set the tone for 310 mVrms at the output
ac lin 1 1k 1k
let gain = mag(v(out))
let amplitude = 0.31*sqrt(2)/gain
echo "tone_v = $&amplitude"
alter @vtone[sin] = [ 0 $&amplitude 1k ]

* record the last ten periods after forty, once the servo has settled from the tone's onset
tran 5u 50m 39m 5u
let out = v(out)
set wr_singlescale
set wr_vecnames
wrdata thd.txt out
.endc
.end
