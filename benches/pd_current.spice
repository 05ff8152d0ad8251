KOKSA supply current in power-down
.include ip/koksa.spice
.include benches/mic_jfet.spice
.param imic=30u

vsupply vdd 0 {vdd}
.include benches/fixture.spice
.include benches/aux_idle.spice
xdut vdd 0 vref mic out aux dvdd tap1 tap2 tap3 tap4 tap5 tap6 tap7 fast pd_held koksa

* Hold pd high from DC through a driver cell of its own. The first pass of two_pass finds the
* state from the netlist alone, and Newton cannot reach power-down from the running state that
* it would find with modes_off's driver altered only in the control block. That driver is left
* driving nothing.
vpd_held pd_held_level 0 {dvdd}
xdrive_pd_held pd_held pd_held_level dvdd 0 sg13g2_buf_1
cw_pd_held pd_held 0 30f
xmic drain tone 0 mic_jfet imic={imic} rgate=100meg
vtone tone 0 0

.options method=gear reltol=1e-4 abstol=1e-14 rshunt=1e14 gmin=1e-15
.control
* the mode guard looks for power-down
set pd_intended = 1
op
let op_pd_na = -1e9*(i(vsupply) + i(vmeter))
echo "i_pd_op_na = $&op_pd_na"
set op_pd = $&op_pd_na
.endc
.include benches/taps_guard.spice
.control
* run on from the operating point, which must hold still
save i(vsupply) i(vmeter) mic out
tran 10u 3m 0 50u
meas tran supply_current avg i(vsupply) from=1m to=3m
meas tran mic_current avg i(vmeter) from=1m to=3m
meas tran sense_pd avg v(mic) from=1m to=3m
meas tran out_pd avg v(out) from=1m to=3m
let i_pd_na = -1e9*(supply_current + mic_current)
let imic_pd_ua = 1e6*mic_current
let drift_na = abs(i_pd_na - $op_pd)
echo "i_pd_na = $&i_pd_na"
echo "imic_pd_ua = $&imic_pd_ua"
echo "sense_pd_v = $&sense_pd"
echo "out_pd_v = $&out_pd"
echo "op_drift_na = $&drift_na"
if drift_na gt 1
  echo "void: the transient leaves the operating point by $&drift_na nA"
  quit 1
end
.endc
.end
