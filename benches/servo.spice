KOKSA servo loop, low corner and Tian's probe at the OTA's sensing input
.include ip/koksa.spice
.include benches/mic_jfet.spice
.param imic=30u

vsupply vdd 0 {vdd}
.include benches/fixture.spice
.include benches/aux_idle.spice
.csparam fast_on={fast_on} logic_level={dvdd}
.control
set aux_path = xaux
set fast_node = fast_shifted
set pd_node = pd_shifted
.endc

* blocks as the top level joins them, with its estimated routes, opened at the OTA's input
xcore vdd 0 vref mic mic out ctl iop icas vdd koksa_core
xota vdd 0 vref sensed mic ctl itail iboost ifast fast_shifted fast_shifted_n pd_shifted pd_shifted_n koksa_ota
xbias vdd 0 iop icas bias_tail iboost ifast pd_shifted pd_shifted_n koksa_bias
cw_vref vref 0 30f
cw_mic mic 0 40f
cw_out_ota out 0 20f
cw_ctl ctl vdd 15f
xaux vdd 0 vref dvdd aux mic tap1 tap2 tap3 tap4 tap5 tap6 tap7 pd_shifted pd_shifted_n iop koksa_aux
xshift_fast vdd 0 dvdd fast fast_shifted fast_shifted_n koksa_shifter
xshift_pd vdd 0 dvdd pd pd_shifted pd_shifted_n koksa_shifter
cw_fast fast_shifted 0 10f
cw_fast_n fast_shifted_n 0 10f
cw_pd pd_shifted 0 20f
cw_pd_n pd_shifted_n 0 20f
cw_mic_aux mic 0 20f
vtail bias_tail itail 0
vprobe sensed out dc 0 ac 0
iprobe 0 sensed dc 0 ac 0

* microphone
xmic drain tone 0 mic_jfet imic={imic} rgate=100meg
vtone tone 0 dc 0 ac 0

.options reltol=1e-4 abstol=1e-14 rshunt=1e14 gmin=1e-15
.control
* expect the fast window open if fast_on asks for it
* With the window open Newton circles about the point on the extracted core, moving the probe's
* branch current by about 0.6 pA each pass, so the open window takes a 1 pA abstol. That is
* under a thousandth of its 1.6 to 2.5 nA tail.
if fast_on eq 1
  set fast_intended = 1
  option abstol=1e-12
end

set probe_driver = out
set probe_load = sensed
set tian_start = 0.1
set tian_stop = 100k
op
.endc
.include benches/guard.spice
.control
* read the tail as the pair carries it, in the mode of the run
let i_tail_pa = 1e12*(@n.xota.xm_in_ref.nsg13_hv_nmos[ids] + @n.xota.xm_in_out.nsg13_hv_nmos[ids])
echo "i_tail_pa = $&i_tail_pa"
.endc
.include benches/tian.spice
.control
meas ac ugf_hz when loop_db=0 fall=1
meas ac loop_phase find loop_phase_deg at=ugf_hz
let pm_deg = 180 + loop_phase
echo "pm_deg = $&pm_deg"

* closed-loop response from the buffer's source voltage to the output
alter @vtone[acmag] = 1
ac dec 40 0.1 100k
let response_db = db(v(out)/v(xmic.s))
meas ac gain_1k find response_db at=1k
let corner_db = gain_1k - 3
meas ac f_low_hz when response_db=$&corner_db rise=1

* switch the window 100 us into a transient, from the mode of the run to the other
* The pair's tail settles in tens of us, so a 2 ms record with 2 us steps holds it. A run with
* the window closed reads the leakage at the operating point and the 90 % time of the opening.
let level_run = fast_on*logic_level
let level_other = logic_level - level_run
alter @vfast_level[pulse] = [ $&level_run $&level_other 100u 1u 1u 1 2 ]
save @n.xota.xm_in_ref.nsg13_hv_nmos[ids] @n.xota.xm_in_out.nsg13_hv_nmos[ids]
save @n.xota.xm_tail.nsg13_hv_nmos[ids] @n.xota.xm_pd_ctl.nsg13_hv_pmos[ids]
save @n.xota.xm_hi_switch.nsg13_hv_pmos[ids] @n.xota.xm_lo_switch.nsg13_hv_pmos[ids]
tran 2u 2m 0 2u
let tail = @n.xota.xm_in_ref.nsg13_hv_nmos[ids] + @n.xota.xm_in_out.nsg13_hv_nmos[ids]
let tail_run = tail[0]
let tail_other = tail[length(tail) - 1]
let i_tail_other_pa = 1e12*tail_other
echo "i_tail_other_pa = $&i_tail_other_pa"

* time to 90 % of the change
let tail_90 = tail_run + 0.9*(tail_other - tail_run)
meas tran t_tail_90 when tail=$&tail_90 cross=1
let t_switch_us = 1e6*(t_tail_90 - 100u)
if fast_on eq 1
  let t_fast_off_us = t_switch_us
  echo "t_fast_off_us = $&t_fast_off_us"
else
  let t_fast_us = t_switch_us
  echo "t_fast_us = $&t_fast_us"

  * leakage with the window closed
  * The fast path's share of the tail is the pair's current less the mirror's. The model
  * gives a PMOS's ids from source to drain, so each of these drains on ctl reads its
  * current into ctl as it stands.
  let mirror = @n.xota.xm_tail.nsg13_hv_nmos[ids]
  let i_off_pa = 1e12*(tail_run - mirror[0])
  echo "i_off_pa = $&i_off_pa"
  let pd_leak = @n.xota.xm_pd_ctl.nsg13_hv_pmos[ids]
  let i_pd_leak_pa = 1e12*pd_leak[0]
  echo "i_pd_leak_pa = $&i_pd_leak_pa"
  let ctl_leak = pd_leak + @n.xota.xm_hi_switch.nsg13_hv_pmos[ids] + @n.xota.xm_lo_switch.nsg13_hv_pmos[ids]
  let i_ctl_leak_pa = 1e12*ctl_leak[0]
  echo "i_ctl_leak_pa = $&i_ctl_leak_pa"
end
.endc
.end
