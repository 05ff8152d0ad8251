KOKSA function, supply ramp with the fast window after reset, and a 1 kHz tone
.include ip/koksa.spice
.include benches/mic_jfet.spice
.param imic=30u warm=0 window=1
.param vg_settled={-(120p*1.2 + 160p*imic*20k)/1n}
.param t_clock=30.52u fast_clocks=850 t_reset=1.2m t_tone=40m
.param t_stop={warm > 0 ? 80m : 70m}
.csparam warm={warm} window={window} t_stop={t_stop} t_max={t_clock/3}
.csparam window_end={t_reset + 10u + (fast_clocks + 3)*t_clock} t_clock={t_clock}

* supply and reference ramp from 0 V
vsupply vdd 0 pwl(0 0 1m {vdd})
vreference vref_in 0 pwl(0 0 1m 1.2)
rreference vref_in vref 1k

* control logic, every tap open after reset
.include benches/ctrl_logic.spice

* auxiliary source at the reference through its source resistance
vaux aux_in 0 pwl(0 0 1m 1.2)
raux aux_in aux 1k

* preamplifier, microphone and load
xdut vdd 0 vref mic out aux dvdd tap1 tap2 tap3 tap4 tap5 tap6 tap7 fast pd koksa
vmeter mic drain 0
xmic drain tone 0 mic_jfet imic={imic} vg0={warm*vg_settled}
vtone tone 0 sin(0 {warm*16m} 1k {t_tone})
cload out 0 100p

* Hold reset from 1 us until the supply has ramped, so that the window follows it. A run with
* window=0 holds reset and stops the clock to its end, for the start-up without the window.
.param t_release={window > 0 ? t_reset : 10}
vreset reset_src 0 pwl(0 {dvdd} 1u {dvdd} 1.005u 0 {t_release} 0 {t_release + 5n} {dvdd})
rreset reset_src rst_n 100
creset rst_n 0 5f

* code 0 and no settle edge, each leaving its starting level at 1 us
vquiet quiet_src 0 pwl(0 {dvdd} 1u {dvdd} 1.005u 0)
rgain0 quiet_src gain0 100
rgain1 quiet_src gain1 100
rgain2 quiet_src gain2 100
rsettle quiet_src settle_pin 100

* Hold pd_pin low from time 0, because a first change would power the macro down. The logic's
* sleep is then unknown until its second clock, and the bridge drives that as low.
rpower 0 pd_pin 100
cgain0 gain0 0 5f
cgain1 gain1 0 5f
cgain2 gain2 0 5f
csettle settle_pin 0 5f
cpower pd_pin 0 5f

* Clock with the crystal oscillator's sine, as a whole number of periods of two sines that
* cancel, because a sine sets no breakpoint. The clock node has no capacitance, because with
* one the error control holds the step near 1 us along the whole sine. The step is capped at a
* third of a period so that the bridge sees every edge.
.param clocks={fast_clocks + 20}
vclock0 clock_a 0 pwl(0 {dvdd} 1u {dvdd} 1.005u 0)
vburst_on clock_b clock_a sin({dvdd/2} {dvdd/2} {1/t_clock} {t_release + 10u} 0 -90)
vburst_off clock_c clock_b sin({-dvdd/2} {-dvdd/2} {1/t_clock} {t_release + 10u + clocks*t_clock} 0 -90)
rclock clock_c clk 100

.options method=gear reltol=1e-4 abstol=1e-14 rshunt=1e14 gmin=1e-15
.control
set wr_singlescale
set wr_vecnames
* Write 15 digits, so that the steps near a late edge stay apart in the record.
set numdgt=15
set fast_node = xdut.fast_shifted
set pd_node = xdut.pd_shifted
set fast_intended = 0
set pd_intended = 0

tran 20u $&t_stop 0 $&t_max

* void the run unless the window closed when the logic should have closed it, so that a clock
* edge missed or counted twice shows
if window gt 0
  let fast_half = v(vdd)[length(v(vdd)) - 1]/2
  meas tran fast_close when v(xdut.fast_shifted)=$&fast_half fall=last
  let close_err = abs(fast_close - window_end)
  if close_err gt 2*t_clock
    echo "void: the window closed at $&fast_close s, not near $&window_end s"
    quit 1
  end
end

* void the run if pd ever left vss
meas tran pd_highest max v(xdut.pd_shifted)
if pd_highest gt 0.1
  echo "void: pd reached $&pd_highest V"
  quit 1
end

let out = v(out)
let fast = v(xdut.fast_shifted)
let supply = v(vdd)
let ctl = v(xdut.ctl)
let sense = v(mic)
if warm eq 0
  wrdata cold.txt out fast supply ctl sense
else
  let source = v(xmic.s)
  let imic = i(vmeter)
  let tone = v(tone)
  wrdata warm.txt out fast supply source imic tone
end
.endc
.include benches/taps_guard.spice
.end
