KOKSA entry into power-down
.include ip/koksa.spice
.include benches/mic_jfet.spice
.param imic=30u t_enter=2m t_stop=102m
.csparam t_enter={t_enter} t_stop={t_stop}

vsupply vdd 0 {vdd}
.include benches/fixture.spice
.include benches/aux_idle.spice
xdut vdd 0 vref mic out aux dvdd tap1 tap2 tap3 tap4 tap5 tap6 tap7 fast pd_enter koksa

* raise pd at t_enter through a driver cell of its own
vpd_enter pd_enter_level 0 dc 0 pwl(0 0 {t_enter} 0 {t_enter + 1n} {dvdd})
xdrive_pd_enter pd_enter pd_enter_level dvdd 0 sg13g2_buf_1
cw_pd_enter pd_enter 0 30f

xmic drain tone 0 mic_jfet imic={imic} rgate=100meg
vtone tone 0 0

.options method=gear reltol=1e-4 abstol=1e-14 rshunt=1e14 gmin=1e-15
.control
op
.endc
.include benches/guard.spice
.control
* enter power-down at t_enter, keeping what the measurements and the guards read
save i(vsupply) i(vmeter) mic out xdut.xcore.xopamp.drain_p vdd xdut.fast_shifted xdut.pd_shifted
+ xdut.xaux.gate1 xdut.xaux.gate2 xdut.xaux.gate3 xdut.xaux.gate4 xdut.xaux.gate5 xdut.xaux.gate6 xdut.xaux.gate7
tran 20u $&t_stop 0 200u
let i_pd = -1e9*(i(vsupply) + i(vmeter))
foreach after 1m 10m 50m 100m
  meas tran i_pd_at find i_pd at={t_enter + $after}
  meas tran out_at find v(out) at={t_enter + $after}
  meas tran drain_p_at find v(xdut.xcore.xopamp.drain_p) at={t_enter + $after}
  meas tran sense_at find v(mic) at={t_enter + $after}
  echo "after $after: i_pd_na = $&i_pd_at, out = $&out_at, drain_p = $&drain_p_at, sense = $&sense_at"
end

* show that the hold settles and stays still
meas tran sense_low min v(mic) from=$&t_enter to={t_enter + 5m}
meas tran sense_high max v(mic) from={t_enter + 5m} to={t_stop - 1u}
meas tran sense_floor min v(mic) from={t_enter + 5m} to={t_stop - 1u}
let sense_pp_mv = 1000*(sense_high - sense_floor)
echo "sense_low_v = $&sense_low"
echo "sense_pp_mv = $&sense_pp_mv"
set pd_intended = 1
.endc
.include benches/taps_guard.spice
.end
