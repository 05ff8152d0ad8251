KOKSA supply rejection split by block supply
.include ip/koksa.spice
.include benches/mic_jfet.spice
.param imic=30u

* Split the supply three ways, all at the same DC. The cancellation source and the servo
* share one, because C_int ties M_c's gate to the supply that its source sees.
vsupply_amp vdd_amp 0 dc {vdd} ac 0
vsupply_servo vdd_servo 0 dc {vdd} ac 0
vsupply_bias vdd_bias 0 dc {vdd} ac 0
.include benches/fixture.spice
.include benches/aux_idle.spice
.control
set aux_path = xaux
set fast_node = fast_shifted
set pd_node = pd_shifted
set aux_supply = vdd_servo
.endc

* blocks as the top level joins them, with its estimated routes
xcore vdd_servo 0 vref mic mic out ctl iop icas vdd_amp koksa_core
xota vdd_servo 0 vref out mic ctl itail iboost ifast fast_shifted fast_shifted_n pd_shifted pd_shifted_n koksa_ota
xbias vdd_bias 0 iop icas itail iboost ifast pd_shifted pd_shifted_n koksa_bias
cw_vref vref 0 30f
cw_mic mic 0 40f
cw_out_ota out 0 20f
cw_ctl ctl vdd_servo 15f
xaux vdd_servo 0 vref dvdd aux mic tap1 tap2 tap3 tap4 tap5 tap6 tap7 pd_shifted pd_shifted_n iop koksa_aux
xshift_fast vdd_servo 0 dvdd fast fast_shifted fast_shifted_n koksa_shifter
xshift_pd vdd_servo 0 dvdd pd pd_shifted pd_shifted_n koksa_shifter
cw_fast fast_shifted 0 10f
cw_fast_n fast_shifted_n 0 10f
cw_pd pd_shifted 0 20f
cw_pd_n pd_shifted_n 0 20f
cw_mic_aux mic 0 20f

* microphone
xmic drain tone 0 mic_jfet imic={imic} rgate=100meg
vtone tone 0 0

.options reltol=1e-4 abstol=1e-14 rshunt=1e14 gmin=1e-15
.control
op
.endc
.include benches/guard.spice
.control
* drive each supply alone, at 1 kHz
alter @vsupply_amp[acmag] = 1
ac lin 1 1k 1k
let path_amp = v(out)
set amp_plot = $curplot
alter @vsupply_amp[acmag] = 0
alter @vsupply_servo[acmag] = 1
ac lin 1 1k 1k
let path_servo = v(out)
set servo_plot = $curplot
alter @vsupply_servo[acmag] = 0
alter @vsupply_bias[acmag] = 1
ac lin 1 1k 1k
let path_bias = v(out)

* report each share and their complex sum in mV/V
let path_amp = {$amp_plot}.path_amp
let path_servo = {$servo_plot}.path_servo
let total = path_amp + path_servo + path_bias
let amp_mv_per_v = 1000*mag(path_amp)
let servo_mv_per_v = 1000*mag(path_servo)
let bias_mv_per_v = 1000*mag(path_bias)
let total_mv_per_v = 1000*mag(total)
let total_atten_db = -db(total)
echo "amp_mv_per_v = $&amp_mv_per_v"
echo "servo_mv_per_v = $&servo_mv_per_v"
echo "bias_mv_per_v = $&bias_mv_per_v"
echo "total_mv_per_v = $&total_mv_per_v"
echo "total_atten_db = $&total_atten_db"
.endc
.end
