* KOKSA core closed loop
.param vref=1.2 imic=30u gmic=5u cmic=105p cpad=5p cload=100p
.param servo_gain=12

.include ip/koksa_core.spice
* The extracted core leaves resistor bodies floating, so every node gets a 100 Tohm shunt.
.options method=gear reltol=1e-4 rshunt=1e14

* set supplies and bias sinks
vdd vdd 0 dc {vdd} ac 0
vref vref 0 dc {vref} ac 0
iop iop 0 dc 1u
icas icas 0 dc 1u

xcore vdd 0 vref mic mic out ctl iop icas vdd koksa_core

* model the microphone, noiseless conductance around vref
imic mic 0 dc {imic}
rmic mic mic_ac {1/gmic} noisy=0
vmic_ac mic_ac 0 dc {vref}
cmic mic 0 {cmic}
cpad mic 0 {cpad}
isig 0 mic dc 0 ac 1 sin(0 2.1213u 1k)
cload out 0 {cload}

* integrate out - vref onto ctl, referred to vdd
* Hold the DC loop gain near 100 with rservo and preset the integrator with iservo, because Newton fails with an ideal integrator.
gservo 0 integ out vref {servo_gain}
cservo integ 0 1
rservo integ 0 1
iservo 0 integ dc 1.5
bservo ctl vdd v = -min(max(v(integ), 0), {vdd})

.control
echo "core_closed_loop: integrator preset"
dc iservo 0.3 2.6 5m
meas dc preset find v(integ) when v(out)=v(vref) cross=1
alter iservo dc = preset

echo "core_closed_loop: settled operating point"
op
let sense_err_mv = 1e3*(v(mic) - v(vref))
let out_err_mv = 1e3*(v(out) - v(vref))
let ctl_v = v(ctl)
let idd_ua = -1e6*i(vdd)
echo "sense_err_mv = $&sense_err_mv"
echo "out_err_mv = $&out_err_mv"
echo "ctl_v = $&ctl_v"
echo "idd_ua = $&idd_ua"
let op_bad = (abs(sense_err_mv) gt 20) or (abs(out_err_mv) gt 100)
if op_bad
  echo "core_closed_loop: operating point is not the settled one, run void"
  quit 1
end

echo "core_closed_loop: transimpedance"
ac dec 20 1 10meg
let zt = mag(v(out))
let zt_dbohm = db(zt)
meas ac zt_1k_dbohm find zt_dbohm at=1k
meas ac zt_1k_ohm find zt at=1k
let zt_rel = zt_dbohm - zt_1k_dbohm
meas ac f_high_hz when zt_rel=-3 cross=last
meas ac f_low_hz when zt_rel=-3 cross=1

echo "core_closed_loop: fast-loop gain by injection at the non-inverting input"
alter isig ac = 0
alter vref ac = 1
ac dec 40 1k 10meg
let sense = v(mic)
let loop_gain = sense/(1 - sense)
let loop_db = db(loop_gain)
let loop_deg = 180/pi*cph(loop_gain)
meas ac ugf_hz when loop_db=0
meas ac loop_phase find loop_deg when loop_db=0
let pm_deg = 180 + loop_phase
let ugf_khz = ugf_hz/1e3
echo "pm_deg = $&pm_deg"
echo "ugf_khz = $&ugf_khz"

echo "core_closed_loop: output noise 100 Hz to 10 kHz"
alter vref ac = 0
alter isig ac = 1
noise v(out) isig dec 20 100 10k
let vn_uvrms = 1e6*onoise_total
echo "vn_uvrms = $&vn_uvrms"

echo "core_closed_loop: distortion at 300 mVrms"
tran 2u 8m 0 2u
fourier 1k v(out)
meas tran vout_mean avg v(out) from=7m to=8m
let out_swing = v(out) - vout_mean
meas tran vout_rms rms out_swing from=7m to=8m
let vout_mvrms = 1e3*vout_rms
echo "vout_mvrms = $&vout_mvrms"
meas tran vout_min min v(out) from=7m to=8m
meas tran vout_max max v(out) from=7m to=8m
.endc
.end
