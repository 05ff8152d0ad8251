KOKSA auxiliary gain at codes 1 to 7, stepped by the control logic
.include ip/koksa.spice
.include benches/mic_jfet.spice
.param imic=30u tone_amp=25m
.param t_clock=30.52u t_first=0.2m t_code=3.6m
.csparam t_first={t_first} t_code={t_code} t_clock={t_clock} supply={vdd} dvdd_level={dvdd}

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

* auxiliary tone at the reference through its source resistance
vaux aux_in 0 dc 1.2 sin(1.2 {tone_amp} 1k)
raux aux_in aux 1k

* the bench microphone, silent
xmic drain tone 0 mic_jfet imic={imic} rgate=100meg
vtone tone 0 0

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

* Step the code 0 to 7, one code every t_code from t_first, after starting at 7 until 1 us.
vgain0 gain0_src 0 pwl(0 {dvdd} 1u {dvdd} 1.005u 0
+ {t_first} 0 {t_first + 5n} {dvdd} {t_first + t_code} {dvdd} {t_first + t_code + 5n} 0
+ {t_first + 2*t_code} 0 {t_first + 2*t_code + 5n} {dvdd} {t_first + 3*t_code} {dvdd} {t_first + 3*t_code + 5n} 0
+ {t_first + 4*t_code} 0 {t_first + 4*t_code + 5n} {dvdd} {t_first + 5*t_code} {dvdd} {t_first + 5*t_code + 5n} 0
+ {t_first + 6*t_code} 0 {t_first + 6*t_code + 5n} {dvdd})
vgain1 gain1_src 0 pwl(0 {dvdd} 1u {dvdd} 1.005u 0
+ {t_first + t_code} 0 {t_first + t_code + 5n} {dvdd} {t_first + 3*t_code} {dvdd} {t_first + 3*t_code + 5n} 0
+ {t_first + 5*t_code} 0 {t_first + 5*t_code + 5n} {dvdd})
vgain2 gain2_src 0 pwl(0 {dvdd} 1u {dvdd} 1.005u 0
+ {t_first + 3*t_code} 0 {t_first + 3*t_code + 5n} {dvdd})
rgain0 gain0_src gain0 100
rgain1 gain1_src gain1 100
rgain2 gain2_src gain2 100
cgain0 gain0 0 5f
cgain1 gain1 0 5f
cgain2 gain2 0 5f

* Clock only around each code change, 40 clocks a burst, so that one step and a full dwell
* fit, with the crystal oscillator's sine, each burst a whole number of periods of two sines that
* cancel, because a sine sets no breakpoint. The clock node has no capacitance, because with one
* the error control holds the step near 1 us, and the step cap of 5 us lets the bridge see
* every edge.
vclock0 clock_a 0 pwl(0 {dvdd} 1u {dvdd} 1.005u 0)
vburst0_on clock_0_on clock_a sin({dvdd/2} {dvdd/2} {1/t_clock} {10u} 0 -90)
vburst0_off clock_0_off clock_0_on sin({-dvdd/2} {-dvdd/2} {1/t_clock} {10u + 6*t_clock} 0 -90)
vburst1_on clock_1_on clock_0_off sin({dvdd/2} {dvdd/2} {1/t_clock} {t_first} 0 -90)
vburst1_off clock_1_off clock_1_on sin({-dvdd/2} {-dvdd/2} {1/t_clock} {t_first + 40*t_clock} 0 -90)
vburst2_on clock_2_on clock_1_off sin({dvdd/2} {dvdd/2} {1/t_clock} {t_first + 1*t_code} 0 -90)
vburst2_off clock_2_off clock_2_on sin({-dvdd/2} {-dvdd/2} {1/t_clock} {t_first + 1*t_code + 40*t_clock} 0 -90)
vburst3_on clock_3_on clock_2_off sin({dvdd/2} {dvdd/2} {1/t_clock} {t_first + 2*t_code} 0 -90)
vburst3_off clock_3_off clock_3_on sin({-dvdd/2} {-dvdd/2} {1/t_clock} {t_first + 2*t_code + 40*t_clock} 0 -90)
vburst4_on clock_4_on clock_3_off sin({dvdd/2} {dvdd/2} {1/t_clock} {t_first + 3*t_code} 0 -90)
vburst4_off clock_4_off clock_4_on sin({-dvdd/2} {-dvdd/2} {1/t_clock} {t_first + 3*t_code + 40*t_clock} 0 -90)
vburst5_on clock_5_on clock_4_off sin({dvdd/2} {dvdd/2} {1/t_clock} {t_first + 4*t_code} 0 -90)
vburst5_off clock_5_off clock_5_on sin({-dvdd/2} {-dvdd/2} {1/t_clock} {t_first + 4*t_code + 40*t_clock} 0 -90)
vburst6_on clock_6_on clock_5_off sin({dvdd/2} {dvdd/2} {1/t_clock} {t_first + 5*t_code} 0 -90)
vburst6_off clock_6_off clock_6_on sin({-dvdd/2} {-dvdd/2} {1/t_clock} {t_first + 5*t_code + 40*t_clock} 0 -90)
vburst7_on clock_7_on clock_6_off sin({dvdd/2} {dvdd/2} {1/t_clock} {t_first + 6*t_code} 0 -90)
vburst7_off clock_7_off clock_7_on sin({-dvdd/2} {-dvdd/2} {1/t_clock} {t_first + 6*t_code + 40*t_clock} 0 -90)
rclock clock_7_off clk 100

.options method=gear reltol=1e-4 abstol=1e-14 rshunt=1e14 gmin=1e-15
.control
let t_stop = t_first + 7*t_code
tran 2u $&t_stop 0 5u

* measure each code over the last two tone periods before the next change
let quadrature_out = v(out)*cos(2*pi*1k*time)
let in_phase_out = v(out)*sin(2*pi*1k*time)
let quadrature_aux = v(aux)*cos(2*pi*1k*time)
let in_phase_aux = v(aux)*sin(2*pi*1k*time)
let gain_err_db = 0
let gates_wrong = 0
foreach code 1 2 3 4 5 6 7
  let t_from = t_first + $code*t_code - 2m
  let t_to = t_first + $code*t_code
  meas tran out_q integ quadrature_out from=$&t_from to=$&t_to
  meas tran out_i integ in_phase_out from=$&t_from to=$&t_to
  meas tran aux_q integ quadrature_aux from=$&t_from to=$&t_to
  meas tran aux_i integ in_phase_aux from=$&t_from to=$&t_to
  let gain_db = db(sqrt(out_q^2 + out_i^2)/sqrt(aux_q^2 + aux_i^2))
  let err_db = gain_db - 3*($code - 1)
  echo "gain_db_code{$code} = $&gain_db"
  if abs(err_db) gt gain_err_db
    let gain_err_db = abs(err_db)
  end

  * only the code's tap conducts through its window
  let tap = 8 - $code
  foreach gate 1 2 3 4 5 6 7
    meas tran gate_start find v(xdut.xaux.gate{$gate}) at=$&t_from
    meas tran gate_end find v(xdut.xaux.gate{$gate}) at=$&t_to
    if $gate eq tap
      if gate_start lt supply - 0.1 or gate_end lt supply - 0.1
        let gates_wrong = gates_wrong + 1
      end
    else
      if gate_start gt 0.1 or gate_end gt 0.1
        let gates_wrong = gates_wrong + 1
      end
    end
  end
end
if gates_wrong gt 0
  echo "void: $&gates_wrong switch gates are not as the codes need"
  quit 1
end
echo "gain_err_db = $&gain_err_db"

* Time each level shifter from its driver's input to the switch gate at half the supply,
* closing every tap and opening taps 2 to 7, against one clock period.
let logic_half = dvdd_level/2
let gate_half = supply/2
let shift_ns = 0
foreach tap 1 2 3 4 5 6 7
  meas tran level_rise when v(level{$tap})=$&logic_half rise=1
  meas tran gate_rise when v(xdut.xaux.gate{$tap})=$&gate_half rise=1
  let delay = 1e9*(gate_rise - level_rise)
  if delay gt shift_ns
    let shift_ns = delay
  end
  if $tap gt 1
    meas tran level_fall when v(level{$tap})=$&logic_half fall=1
    meas tran gate_fall when v(xdut.xaux.gate{$tap})=$&gate_half fall=1
    let delay = 1e9*(gate_fall - level_fall)
    if delay gt shift_ns
      let shift_ns = delay
    end
  end
end
let clock_ns = 1e9*t_clock
echo "shift_ns = $&shift_ns"
echo "clock_ns = $&clock_ns"
.endc
.include benches/mode_guard.spice
.end
