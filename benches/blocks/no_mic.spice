KOKSA without a microphone, only the pad on the sense node
.include ip/koksa.spice

vsupply vdd 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
.csparam supply={vdd}
vreference vref_in 0 dc 1.2 pwl(0 1.2 1 1.2)
rreference vref_in vref 1k
.include benches/aux_idle.spice
.control
set aux_path = xaux
set fast_node = fast_shifted
set pd_node = pd_shifted
.endc
cload out 0 100p
cpad mic 0 5p

* blocks as the top level joins them, opened between the pad and the sense input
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

.options method=gear reltol=1e-4 abstol=1e-14 rshunt=1e14 gmin=1e-15
.control
* Without the microphone Newton circles about 0.1 mV around the point, so the operating point
* and the .ac analyses take looser tolerances, and the start-up below takes the bench's own.
option reltol=1e-3 abstol=1e-10
op
let sense_err_mv = 1000*(v(mic) - v(vref))
let out_err_mv = 1000*(v(out) - v(vref))
let ctl_below_vdd = v(vdd) - v(ctl)
echo "sense_err_mv = $&sense_err_mv"
echo "out_err_mv = $&out_err_mv"
echo "ctl_below_vdd = $&ctl_below_vdd"
set probe_driver = mic
set probe_load = sense
set tian_start = 100
set tian_stop = 100meg
.endc
.include benches/taps_guard.spice
.include benches/tian.spice
.control
meas ac ugf_hz when loop_db=0 fall=1
meas ac loop_phase find loop_phase_deg at=ugf_hz
let pm_deg = 180 + loop_phase
let ugf_khz = ugf_hz/1000
echo "pm_deg = $&pm_deg"
echo "ugf_khz = $&ugf_khz"

* servo low corner from a current into the sense node
alter @iprobe[acmag] = 1
ac dec 20 0.1 2k
let response_db = db(v(out))
meas ac gain_1k find response_db at=1k
let corner_db = gain_1k - 3
meas ac corner_at when response_db=$&corner_db rise=1
let f_low_hz = corner_at
echo "f_low_hz = $&f_low_hz"
alter @iprobe[acmag] = 0

* Start again from a supply ramp at 0 V, and run 1.5 s, because without the microphone the
* servo runs at about half its low corner. The reference ramps with the supply, as in the
* function bench, because Newton alone finds no point with vdd at 0 V and vref at 1.2 V.
alter @vsupply[pwl] = [ 0 0 1m $&supply ]
alter @vreference[pwl] = [ 0 0 1m 1.2 ]
option reltol=1e-4 abstol=1e-14
tran 50u 1.5 0 200u
meas tran out_end avg v(out) from=1.48 to=1.5
let start_err_mv = 1000*(out_end - 1.2)
echo "start_err_mv = $&start_err_mv"
.endc
.end
