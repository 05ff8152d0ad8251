KOKSA fast-loop gain, Tian's probe at the op-amp's sensing input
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

* blocks as the top level joins them, with its estimated routes, opened between the pad and the sense input
xcore vdd 0 vref mic sense out ctl iop icas vdd koksa_core
xota vdd 0 vref out mic ctl itail iboost ifast fast_shifted fast_shifted_n pd_shifted pd_shifted_n koksa_ota
xbias vdd 0 iop icas itail iboost ifast pd_shifted pd_shifted_n koksa_bias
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
vprobe sense mic dc 0 ac 0
iprobe 0 sense dc 0 ac 0

* microphone
xmic drain tone 0 mic_jfet imic={imic} rgate=100meg
vtone tone 0 0

.options reltol=1e-4 abstol=1e-14 rshunt=1e14 gmin=1e-15
* Newton circles about the point with the probe in the loop, and sense's wiggle of tens of uV
* moves the branch currents by nA, so this bench takes looser tolerances, which its .ac
* analyses use for the operating point alone.
.options reltol=1e-3 abstol=1e-10
.control
set probe_driver = mic
set probe_load = sense
set tian_start = 100
set tian_stop = 100meg
op
.endc
.include benches/guard.spice
.include benches/tian.spice
.control
meas ac ugf_hz when loop_db=0 fall=1
meas ac loop_phase find loop_phase_deg at=ugf_hz
let pm_deg = 180 + loop_phase
let ugf_khz = ugf_hz/1000
echo "pm_deg = $&pm_deg"
echo "ugf_khz = $&ugf_khz"
.endc
.end
