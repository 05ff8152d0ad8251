* KOKSA fast loop broken at the inverting input
.param vref=1.2 imic=30u gmic=5u cmic=105p cpad=5p cload=100p
.param servo_gain=12

.include ip/koksa_core.spice
* The extracted core leaves resistor bodies floating, so every node gets a 100 Tohm shunt.
.options method=gear reltol=1e-4 rshunt=1e14

* set supplies and bias sinks
vdd vdd 0 dc {vdd}
vref vref 0 dc {vref}
iop iop 0 dc 1u
icas icas 0 dc 1u

* open the loop for AC at the core's sense pin
xcore vdd 0 vref mic inn out ctl iop icas vdd koksa_core
lbreak mic inn 1g
cbreak inn drive 1
vdrive drive 0 dc 0 ac 1

* model the microphone and load
imic mic 0 dc {imic}
rmic mic mic_ac {1/gmic} noisy=0
vmic_ac mic_ac 0 dc {vref}
cmic mic 0 {cmic}
cpad mic 0 {cpad}
cload out 0 {cload}

* integrate out - vref onto ctl, as in core_closed_loop
gservo 0 integ out vref {servo_gain}
cservo integ 0 1
rservo integ 0 1
iservo 0 integ dc 1.5
bservo ctl vdd v = -min(max(v(integ), 0), {vdd})

.control
echo "core_loop_break: integrator preset"
dc iservo 0.3 2.6 5m
meas dc preset find v(integ) when v(out)=v(vref) cross=1
alter iservo dc = preset
op
let out_err_mv = 1e3*(v(out) - v(vref))
echo "out_err_mv = $&out_err_mv"

echo "core_loop_break: loop gain"
ac dec 40 1k 10meg
let loop_gain = -v(mic)/v(inn)
let loop_db = db(loop_gain)
let loop_deg = 180/pi*cph(loop_gain)
meas ac ugf_hz when loop_db=0
meas ac loop_phase find loop_deg when loop_db=0
meas ac gain_10k_db find loop_db at=10k
let pm_deg = 180 + loop_phase
let ugf_khz = ugf_hz/1e3
echo "pm_deg = $&pm_deg"
echo "ugf_khz = $&ugf_khz"
.endc
.end
