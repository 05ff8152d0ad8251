KOKSA power-up in power-down against its operating point
.include ip/koksa.spice
.include benches/mic_jfet.spice
.param imic=30u t_stop=60m
.csparam t_stop={t_stop}

* Give the supply its full value as a DC value, so that the operating point is taken at full
* supply while the transient, which skips it, ramps from 0 V.
vsupply vdd 0 dc {vdd} pwl(0 0 1m {vdd})
.include benches/fixture.spice
.include benches/aux_idle.spice
xdut vdd 0 vref mic out aux dvdd tap1 tap2 tap3 tap4 tap5 tap6 tap7 fast pd_held koksa

* hold pd high from DC through a driver cell of its own
vpd_held pd_held_level 0 {dvdd}
xdrive_pd_held pd_held pd_held_level dvdd 0 sg13g2_buf_1
cw_pd_held pd_held 0 30f

* Give the microphone's gate 1 Mohm, so that it is back at 0 V within a few ms of the ramp.
xmic drain tone 0 mic_jfet imic={imic} rgate=1meg
vtone tone 0 0

.options method=gear reltol=1e-4 abstol=1e-14 rshunt=1e14 gmin=1e-15
.control
* read the operating point
set pd_intended = 1
op
let op_pd_na = -1e9*(i(vsupply) + i(vmeter))
let op_sense = v(mic)
echo "i_pd_op_na = $&op_pd_na"
echo "sense_op_v = $&op_sense"
set op_pd = $&op_pd_na

* power up from 0 V with pd held, and compare the last 10 ms
save i(vsupply) i(vmeter) mic vdd xdut.fast_shifted xdut.pd_shifted
+ xdut.xaux.gate1 xdut.xaux.gate2 xdut.xaux.gate3 xdut.xaux.gate4 xdut.xaux.gate5 xdut.xaux.gate6 xdut.xaux.gate7
tran 20u $&t_stop 0 200u uic
meas tran supply_current avg i(vsupply) from={t_stop - 10m} to={t_stop - 1u}
meas tran mic_current avg i(vmeter) from={t_stop - 10m} to={t_stop - 1u}
meas tran sense_end avg v(mic) from={t_stop - 10m} to={t_stop - 1u}
let i_pd_na = -1e9*(supply_current + mic_current)
let imic_ua = 1e6*mic_current
let ramp_gap_na = i_pd_na - $op_pd
echo "i_pd_ramp_na = $&i_pd_na"
echo "imic_ramp_ua = $&imic_ua"
echo "sense_ramp_v = $&sense_end"
echo "ramp_gap_na = $&ramp_gap_na"
.endc
.include benches/taps_guard.spice
.end
