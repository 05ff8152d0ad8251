KOKSA servo loop, low corner and Tian's probe at the OTA's sensing input
.include ip/koksa.spice
.include benches/mic_jfet.spice
.param imic=30u

vsupply vdd 0 {vdd}
.include benches/fixture.spice
.include benches/aux_idle.spice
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
set probe_driver = out
set probe_load = sensed
set tian_start = 0.1
set tian_stop = 100k
op
.endc
.include benches/guard.spice
.control
let i_tail_pa = 1e12*@n.xota.xm_tail_ref.nsg13_hv_nmos[ids]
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
.endc
.end
