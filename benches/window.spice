KOKSA fast-settle window after a step in the microphone's current, or after power-down
.include ip/koksa.spice
.include benches/mic_jfet.spice
.param imic=30u wake=0 with_mic=1 step_ua=15 tone_mv=0
.param t_clock=30.52u fast_clocks=850 t_trigger=100u t_after=20m
.param t_window={fast_clocks*t_clock}
.param t_stop={t_trigger + t_window + t_after}
.csparam t_stop={t_stop} wake={wake} with_mic={with_mic} t_max={t_clock/3}
.csparam window_end={t_trigger + (fast_clocks + 3)*t_clock} t_clock={t_clock}

vsupply vdd 0 {vdd}
.include benches/fixture.spice
.include benches/ctrl_logic.spice
xdut vdd 0 vref mic out aux dvdd tap1 tap2 tap3 tap4 tap5 tap6 tap7 fast pd_macro koksa

* The wake run holds the macro in power-down from DC for its operating point, through an OR
* with the logic's pd, and lets go at 2 us, once the logic's sleep has risen. The bridge drives
* the logic's unknown outputs low at the operating point, so the logic alone cannot start there.
vpd_hold pd_hold 0 pwl(0 {wake*dvdd} 2u {wake*dvdd} 2.005u 0)
xpd_or pd_macro pd pd_hold dvdd 0 sg13g2_or2_1
cw_pd_macro pd_macro 0 10f

* auxiliary source at the reference through its source resistance
vaux aux_in 0 1.2
raux aux_in aux 1k

* the bench microphone, silent or with a 1 kHz tone on its electret, or the pad alone
* The step run takes a 100 Mohm gate resistor, as the operating-point benches do, so that the
* junction's leakage at ff_hot cannot lift the gate through 10 Gohm and move the bias.
.if (with_mic == 1)
xmic drain tone 0 mic_jfet imic={imic} rgate={wake > 0 ? 10g : 100meg}
.else
cpad drain 0 5p
.endif
vtone tone 0 sin(0 {tone_mv*1m} 1k)

* Step the microphone's current toward the other bias at the trigger, or hold it.
istep drain 0 pwl(0 0 {t_trigger} 0 {t_trigger + 10u} {(1 - wake)*with_mic*(imic < 20u ? 1 : -1)*step_ua*1u})

* reset at 1 us, with every input leaving its starting level then
vreset reset_src 0 pwl(0 {dvdd} 1u {dvdd} 1.005u 0 3u 0 3.005u {dvdd})
rreset reset_src rst_n 100
creset rst_n 0 5f

* code 0 from 1 us
vgain gain_src 0 pwl(0 {dvdd} 1u {dvdd} 1.005u 0)
rgain0 gain_src gain0 100
rgain1 gain_src gain1 100
rgain2 gain_src gain2 100
cgain0 gain0 0 5f
cgain1 gain1 0 5f
cgain2 gain2 0 5f

* Pulse settle at the trigger, after leaving its starting level at 1 us.
vsettle settle_src 0 pwl(0 {dvdd} 1u {dvdd} 1.005u 0 {t_trigger} 0 {t_trigger + 5n} {(1 - wake)*dvdd}
+ {t_trigger + 100u} {(1 - wake)*dvdd} {t_trigger + 100.005u} 0)
rsettle settle_src settle_pin 100
csettle settle_pin 0 5f

* Power down from 1 us to the trigger in the wake run, and never in the step run. The operating
* point of the wake run is in power-down, with the microphone's gate relaxed to its DC charge. The
* step run holds pd_pin low from time 0, because a first change would power the macro down. The
* logic's sleep is then unknown until its second clock, and the bridge drives that as low.
vpower pd_src 0 pwl(0 0 1u 0 1.005u {wake*dvdd} {t_trigger} {wake*dvdd} {t_trigger + 5n} 0)
rpower pd_src pd_pin 100
cpower pd_pin 0 5f

* Clock with the crystal oscillator's sine from three clocks before the trigger to a few clocks
* past the window's end, as a whole number of periods of two sines that cancel, because a sine
* sets no breakpoint. The clock node has no capacitance, because with one the error control holds
* the step near 1 us along the whole sine. The step is capped at a third of a period so that the
* bridge sees every edge.
.param t_clock_on={t_trigger - 3*t_clock} clocks={fast_clocks + 26}
vclock0 clock_a 0 pwl(0 {dvdd} 1u {dvdd} 1.005u 0)
vburst_on clock_b clock_a sin({dvdd/2} {dvdd/2} {1/t_clock} {t_clock_on} 0 -90)
vburst_off clock_c clock_b sin({-dvdd/2} {-dvdd/2} {1/t_clock} {t_clock_on + clocks*t_clock} 0 -90)
rclock clock_c clk 100

.options method=gear reltol=1e-4 abstol=1e-14 rshunt=1e14 gmin=1e-15
.control
set wr_singlescale
set wr_vecnames
* Write 15 digits, so that the steps near a late edge stay apart in the record.
set numdgt=15
* Run one transient alone, because d_cosim's Icarus run serves a single analysis.
tran 2u $&t_stop 0 $&t_max

* void a false operating point at the start of the step run with the microphone
if wake eq 0 and with_mic eq 1
  let sense_err = abs(v(mic)[0] - v(vref)[0])
  let out_err = abs(v(out)[0] - v(vref)[0])
  let imic_err = abs(i(vmeter)[0] - imic)/imic
  if sense_err gt 20m or out_err gt 100m or imic_err gt 0.05
    echo "void: sense off by $&sense_err V, out off by $&out_err V, microphone current off by $&imic_err"
    quit 1
  end
end

* void the run unless the window closed when the logic should have closed it, so that a clock
* edge missed or counted twice shows
let fast_half = v(vdd)[length(v(vdd)) - 1]/2
meas tran fast_close when v(xdut.fast_shifted)=$&fast_half fall=last
let close_err = abs(fast_close - window_end)
if close_err gt 2*t_clock
  echo "void: the window closed at $&fast_close s, not near $&window_end s"
  quit 1
end

* void the step run if pd ever left vss
if wake eq 0
  meas tran pd_highest max v(xdut.pd_shifted)
  if pd_highest gt 0.1
    echo "void: pd reached $&pd_highest V in the step run"
    quit 1
  end
end

let out = v(out)
let reference = v(vref)
let fast = v(xdut.fast_shifted)
let pd = v(xdut.pd_shifted)
let settle = v(settle_pin)
let power = v(pd_pin)
let supply = v(vdd)
let ctl = v(xdut.ctl)
let sense = v(mic)
wrdata window.txt out reference fast pd settle power supply ctl sense
.endc
.include benches/taps_guard.spice
.end
