KOKSA recovery from a burst on the auxiliary input, linear microphone silent
.include ip/koksa.spice
.include benches/mic_linear.spice
.param imic=30u with_mic=1 code=7 level=0.4 freq=1k t_burst=20m t_stop=0.2
.csparam with_mic={with_mic} t_burst={t_burst} t_stop={t_stop} freq={freq}

vsupply vdd 0 {vdd}
.include benches/fixture.spice
.include benches/aux_code.spice
xdut vdd 0 vref mic out aux dvdd tap1 tap2 tap3 tap4 tap5 tap6 tap7 fast pd koksa
xmic drain tone 0 mic_linear imic={imic} rgate=100meg
vtone tone 0 0

* burst on aux through its source resistance
* The burst starts at time 0 and lasts whole periods, so aux leaves and returns to vref without a step.
baux aux_in 0 v=1.2 + {level*sqrt(2)}*sin(2*pi*{freq}*time)*(time < {t_burst})
raux aux_in aux 1k

.options method=gear reltol=1e-4 abstol=1e-14 rshunt=1e14 gmin=1e-15
.control
op
.endc
.include benches/aux_guard.spice
.control
* play the burst and watch the recovery
* Cap the step at 1/200 of the tone's period, as level.spice does, so that no step spans the
* output's turn into a rail.
let step = 1/(200*freq)
save out vref
tran $&step $&t_stop 0 $&step

* time from the burst's end until out stays within 10 mV of vref
let error = abs(v(out) - v(vref))
let t_tail = t_stop - 10m
meas tran out_end avg error from=$&t_tail to=$&t_stop
if out_end gt 10m
  echo "no recovery: out is still off vref by $&out_end V at the end of the record"
  quit 1
end
meas tran t_last find time when error=10m cross=last
let t_recover_ms = 1000*(t_last - t_burst)
echo "t_recover_ms = $&t_recover_ms"
.endc
.end
