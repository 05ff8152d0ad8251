KOKSA recovery from a microphone step with the fast window held open
.include ip/koksa.spice
.include benches/mic_jfet.spice
.param imic=30u step=15u t_step=1m t_window=20m t_after=100m
.param t_close={t_step + t_window} t_stop={t_step + t_window + t_after}
.csparam t_step={t_step} t_close={t_close} t_stop={t_stop} logic_level={dvdd}

vsupply vdd 0 {vdd}
.include benches/fixture.spice
.include benches/aux_idle.spice
.control
set aux_path = xaux
set fast_node = fast_shifted
set pd_node = pd_shifted
.endc

* blocks as the top level joins them, with its estimated routes
xcore vdd 0 vref mic mic out ctl iop icas vdd koksa_core
xota vdd 0 vref out mic ctl itail iboost ifast fast_shifted fast_shifted_n pd_shifted pd_shifted_n koksa_ota
xbias vdd 0 iop icas itail iboost ifast pd_shifted pd_shifted_n koksa_bias
cw_vref vref 0 30f
cw_mic mic 0 40f
cw_out_ota out 0 20f
cw_ctl ctl vdd 15f
xaux vdd 0 dvdd aux mic tap1 tap2 tap3 tap4 tap5 tap6 tap7 pd_shifted pd_shifted_n koksa_aux
xshift_fast vdd 0 dvdd fast fast_shifted fast_shifted_n koksa_shifter
xshift_pd vdd 0 dvdd pd pd_shifted pd_shifted_n koksa_shifter
cw_fast fast_shifted 0 10f
cw_fast_n fast_shifted_n 0 10f
cw_pd pd_shifted 0 20f
cw_pd_n pd_shifted_n 0 20f
cw_mic_aux mic 0 20f

* microphone, and a source that takes part of its current away at the step
* The step lowers the current that sense must sink, because M_c cannot carry 15 uA more at ss_cold.
xmic drain tone 0 mic_jfet imic={imic} rgate=100meg
vtone tone 0 0
istep 0 mic pwl(0 0 {t_step} 0 {t_step + 10u} {step})

.options method=gear reltol=1e-4 abstol=1e-14 rshunt=1e14 gmin=1e-15
.control
op
.endc
.include benches/guard.spice
.control
* hold the window open from the step for t_window
let t_opened = t_step + 1u
let t_closed = t_close + 1u
alter @vfast_level[pwl] = [ 0 0 $&t_step 0 $&t_opened $&logic_level $&t_close $&logic_level $&t_closed 0 ]
save out vref ctl
tran 10u $&t_stop 0 20u

* time from the step until out stays within 10 mV of vref
let error = abs(v(out) - v(vref))
meas tran error_end max error from={t_stop - 5m} to=$&t_stop
if error_end gt 10m
  echo "no recovery: out is still off vref by $&error_end V at the end of the record"
  quit 1
end
meas tran t_last find time when error=10m cross=last
let t_settle_ms = 1000*(t_last - t_step)
echo "t_settle_ms = $&t_settle_ms"

* step of the mean when the window closes
* Without a tone out is its own mean. The step is the largest move from the last 2 ms inside
* the window, which the normal servo then takes back at its own f_L.
meas tran out_inside avg v(out) from={t_close - 2m} to=$&t_close
let exit_move = v(out) - out_inside
meas tran exit_low min exit_move from=$&t_close to=$&t_stop
meas tran exit_high max exit_move from=$&t_close to=$&t_stop
if abs(exit_low) gt abs(exit_high)
  let exit_step_mv = 1000*exit_low
else
  let exit_step_mv = 1000*exit_high
end
echo "exit_step_mv = $&exit_step_mv"
let offset = v(out) - v(vref)
meas tran offset_end avg offset from={t_stop - 5m} to=$&t_stop
let out_end_mv = 1000*offset_end
echo "out_end_mv = $&out_end_mv"
.endc
.end
