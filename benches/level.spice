KOKSA output DC and THD against output level, or recovery after a loud burst
.include ip/koksa.spice
.include benches/mic_linear.spice
.param imic=30u freq=1k level=0.3 burst=0
.param periods={ceil(freq*0.02)} t_burst=100m
.param t_stop={burst > 0 ? 1.0 : ceil(1.0*freq)/freq + 10/freq}
.param t_record={t_stop - 10.5/freq}
.csparam t_stop={t_stop} t_record={t_record} t_burst={t_burst} level={level} burst={burst} freq={freq}

vsupply vdd 0 {vdd}
.include benches/fixture.spice
.include benches/aux_idle.spice
xdut vdd 0 vref mic out aux dvdd tap1 tap2 tap3 tap4 tap5 tap6 tap7 fast pd koksa
xmic drain tone 0 mic_linear imic={imic} rgate=100meg

* Drive the microphone with a tone whose amplitude is set from amp after the .ac. A burst
* plays the tone at twice that amplitude for t_burst, then stops.
vamp amp 0 dc 0
vac tone_ac 0 dc 0 ac 1
btone tone tone_ac v=v(amp)*sin(2*pi*{freq}*time)*({burst} > 0 ? 2*(time < {t_burst}) : 1)

.options method=gear reltol=1e-4 abstol=1e-14 rshunt=1e14 gmin=1e-15
.control
op
.endc
.include benches/guard.spice
.control
* set the tone for the level at the output
ac lin 1 $&freq $&freq
let amplitude = level*sqrt(2)/mag(v(out))
echo "tone_v = $&amplitude"
alter vamp dc = $&amplitude

if burst gt 0
  * time from the burst's end until out stays within 10 mV of vref
  * Cap the step at 1/200 of the tone's period. At 1 kHz the clipped output swings rail to rail
  * at about 14 V/ms, and a longer step can span its whole turn into the bottom rail, from which
  * Newton does not return.
  let step = 1/(200*freq)
  save out vref
  tran $&step $&t_stop 0 $&step
  let error = abs(v(out) - v(vref))
  meas tran t_last find time when error=10m cross=last
  let t_recover_ms = 1000*(t_last - t_burst)
  meas tran out_end avg v(out) from=0.98 to=1.0
  let vout_err_mv = 1000*abs(out_end - 1.2)
  echo "t_recover_ms = $&t_recover_ms"
  echo "vout_err_mv = $&vout_err_mv"
else
  * record the last ten periods after a second of tone
  let step = 1/(200*freq)
  tran $&step $&t_stop $&t_record $&step
  let out = v(out)
  set wr_singlescale
  set wr_vecnames
  wrdata thd.txt out
  meas tran out_mean avg v(out) from={t_stop - 10/freq} to=$&t_stop
  let vout_err_mv = 1000*abs(out_mean - 1.2)
  echo "vout_err_mv = $&vout_err_mv"
end
.endc
.end
