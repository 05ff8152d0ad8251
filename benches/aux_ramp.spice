KOKSA output mean while the control logic ramps the auxiliary code 0 to 7 and back
.include ip/koksa.spice
.include benches/mic_linear.spice
.param imic=30u tone_on=1 tone_amp=70m with_mic=1 aux_offset=0 back_mv=2
.param t_clock=30.52u t_up=3m t_down=13m t_stop=25m
.csparam t_up={t_up} t_down={t_down} t_stop={t_stop} supply={vdd} tone_on={tone_on}
.csparam with_mic={with_mic} back_mv={back_mv}

vsupply vdd 0 {vdd}
.include benches/fixture.spice
.include benches/ctrl_logic.spice
xdut vdd 0 vref mic out aux dvdd tap1 tap2 tap3 tap4 tap5 tap6 tap7 fast_held pd_held koksa

* Hold the macro's fast window closed and power-down off from DC levels through the logic's
* driver cells. The rows are judged with the window closed, and running out the window that
* follows reset would clock the logic for another 20 ms.
vmodes_off modes_off 0 0
xmodes dvdd 0 modes_off modes_off fast_held pd_held mode_drive
.include benches/mode_drive.spice
.control
set fast_node = xdut.fast_shifted
set pd_node = xdut.pd_shifted
set fast_intended = 0
set pd_intended = 0
.endc

* auxiliary source at the reference, or off it, through its source resistance
vaux aux_in 0 {1.2 + aux_offset}
raux aux_in aux 1k

* the linear microphone, with a 1 kHz tone for about 300 mVrms out or silent, or the pad alone
.if (with_mic == 1)
xmic drain tone 0 mic_linear imic={imic} rgate=100meg
.else
cpad drain 0 5p
* Start Newton near the state without a microphone, where ctl sits about 0.6 V below vdd.
.nodeset v(out)=1.2 v(mic)=1.2 v(xdut.ctl)={vdd - 0.6}
.endif
vtone tone 0 sin(0 {tone_on*tone_amp} 1k)

* reset at 1 us, with every input leaving its starting level then
vreset reset_src 0 pwl(0 {dvdd} 1u {dvdd} 1.005u 0 3u 0 3.005u {dvdd})
rreset reset_src rst_n 100
creset rst_n 0 5f

* no settle edge and no power-down, each leaving its starting level at 1 us
vquiet quiet_src 0 pwl(0 {dvdd} 1u {dvdd} 1.005u 0)
rsettle quiet_src settle_pin 100
rpower quiet_src pd_pin 100
csettle settle_pin 0 5f
cpower pd_pin 0 5f

* code 0 from 1 us, 7 from t_up, 0 again from t_down
vgain gain_src 0 pwl(0 {dvdd} 1u {dvdd} 1.005u 0 {t_up} 0 {t_up + 5n} {dvdd} {t_down} {dvdd} {t_down + 5n} 0)
rgain0 gain_src gain0 100
rgain1 gain_src gain1 100
rgain2 gain_src gain2 100
cgain0 gain0 0 5f
cgain1 gain1 0 5f
cgain2 gain2 0 5f

* Clock only through each ramp, seven steps of 32 clocks and the synchronisers, with the crystal
* oscillator's sine, each burst a whole number of periods of two sines that cancel, because a sine
* sets no breakpoint. The clock node has no capacitance, because with one the error control holds
* the step near 1 us, and the step cap of 5 us lets the bridge see every edge.
vclock0 clock_a 0 pwl(0 {dvdd} 1u {dvdd} 1.005u 0)
vburst0_on clock_b clock_a sin({dvdd/2} {dvdd/2} {1/t_clock} {10u} 0 -90)
vburst0_off clock_c clock_b sin({-dvdd/2} {-dvdd/2} {1/t_clock} {10u + 6*t_clock} 0 -90)
vburst1_on clock_d clock_c sin({dvdd/2} {dvdd/2} {1/t_clock} {t_up} 0 -90)
vburst1_off clock_e clock_d sin({-dvdd/2} {-dvdd/2} {1/t_clock} {t_up + 240*t_clock} 0 -90)
vburst2_on clock_f clock_e sin({dvdd/2} {dvdd/2} {1/t_clock} {t_down} 0 -90)
vburst2_off clock_g clock_f sin({-dvdd/2} {-dvdd/2} {1/t_clock} {t_down + 240*t_clock} 0 -90)
rclock clock_g clk 100

.options method=gear reltol=1e-4 abstol=1e-14 rshunt=1e14 gmin=1e-15
.control
* Without the microphone Newton circles about 0.1 mV around the point, so the offset ramp,
* which runs without it, takes looser tolerances. ngspice applies .options even inside a
* false .if, so they are set here.
if with_mic eq 0
  option reltol=1e-3 abstol=1e-10
end
* Run one transient alone, because d_cosim's Icarus run serves a single analysis.
tran 2u $&t_stop 0 5u

* void a false operating point at the start
let sense_err = abs(v(mic)[0] - v(vref)[0])
let out_err = abs(v(out)[0] - v(vref)[0])
let imic_err = 0
if with_mic gt 0
  let imic_err = abs(i(vmeter)[0] - imic)/imic
end
if sense_err gt 20m or out_err gt 100m or imic_err gt 0.05
  echo "void: sense off by $&sense_err V, out off by $&out_err V, microphone current off by $&imic_err"
  quit 1
end
meas tran vout_rms rms v(out) from=1m to=3m
meas tran vout_mean avg v(out) from=1m to=3m
let vout_mvrms = 1000*sqrt(vout_rms^2 - vout_mean^2)
echo "vout_mvrms = $&vout_mvrms"

* Take the mean of out over each tone period, its largest step, its largest distance from the
* first period's, and the time from t_up until it stays within back_mv of that.
let periods = floor(t_stop/1m)
let step_mv = 0
let offset_mv = 0
let t_back_ms = 0
let period = 0
while period lt periods
  let t_from = period*1m
  let t_to = t_from + 1m
  meas tran period_mean avg v(out) from=$&t_from to=$&t_to
  if period eq 0
    let mean_start = period_mean
  else
    let step = 1000*abs(period_mean - mean_last)
    if step gt step_mv
      let step_mv = step
    end
  end
  let offset = 1000*abs(period_mean - mean_start)
  if offset gt offset_mv
    let offset_mv = offset
  end
  if offset gt back_mv
    let t_back_ms = 1000*(t_to - t_up)
  end
  let mean_last = period_mean
  let period = period + 1
end
echo "step_mv = $&step_mv"
echo "offset_mv = $&offset_mv"
echo "t_back_ms = $&t_back_ms"

* every tap open before the ramps, tap 1 alone at the top, and every tap open again after the
* ramp back where the run holds one
let t_before = t_up - 0.5m
let t_top = t_down - 0.5m
let ramp_back = 1
if t_down gt t_stop - 1m
  let t_top = t_stop - 0.5m
  let ramp_back = 0
end
let t_after = t_stop - 0.5m
foreach gate 1 2 3 4 5 6 7
  meas tran gate_before find v(xdut.xaux.gate{$gate}) at=$&t_before
  meas tran gate_top find v(xdut.xaux.gate{$gate}) at=$&t_top
  meas tran gate_after find v(xdut.xaux.gate{$gate}) at=$&t_after
  let wrong = 0
  if gate_before gt 0.1
    let wrong = 1
  end
  if $gate eq 1
    if gate_top lt supply - 0.1
      let wrong = 1
    end
  else
    if gate_top gt 0.1
      let wrong = 1
    end
  end
  if ramp_back gt 0
    if gate_after gt 0.1
      let wrong = 1
    end
  end
  if wrong gt 0
    echo "void: switch gate $gate is not as the ramp needs"
    quit 1
  end
end
.endc
.include benches/mode_guard.spice
.end
