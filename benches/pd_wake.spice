KOKSA wake from power-down
.include ip/koksa.spice
.include benches/mic_jfet.spice
.param imic=30u t_release=2m t_window=20m t_stop=0.5
.csparam t_release={t_release} t_stop={t_stop}

vsupply vdd 0 {vdd}
.include benches/fixture.spice
.include benches/aux_idle.spice
xdut vdd 0 vref mic out aux dvdd tap1 tap2 tap3 tap4 tap5 tap6 tap7 fast_wake pd_wake koksa

* Drive pd and the fast window through the logic's driver cells. pd is high at DC, so the run
* starts from the powered-down state, and the window opens for t_window at the release. The
* drivers of modes_off are left driving nothing.
vpd_wake pd_wake_level 0 dc {dvdd} pwl(0 {dvdd} {t_release} {dvdd} {t_release + 1n} 0)
vfast_wake fast_wake_level 0 dc 0 pwl(0 0 {t_release} 0 {t_release + 1n} {dvdd}
+ {t_release + t_window} {dvdd} {t_release + t_window + 1n} 0)
xwake dvdd 0 fast_wake_level pd_wake_level fast_wake pd_wake mode_drive

* The microphone's gate holds the charge that it relaxed to during a long power-down, 0 V at DC
* through its 10 Gohm.
xmic drain tone 0 mic_jfet imic={imic}
vtone tone 0 0

.options method=gear reltol=1e-4 abstol=1e-14 rshunt=1e14 gmin=1e-15
.control
* check the powered-down state
op
let sense_pd = v(mic)
let imic_pd_ua = 1e6*i(vmeter)
let gate_pd = v(xmic.g)
echo "sense_pd_v = $&sense_pd"
echo "imic_pd_ua = $&imic_pd_ua"
echo "gate_pd_v = $&gate_pd"
if v(xdut.pd_shifted) lt v(vdd) - 0.1
  echo "void: the run does not start in power-down"
  quit 1
end

* release pd, keeping what the measurements and the guards read
save out vref mic i(vmeter) vdd xdut.fast_shifted xdut.pd_shifted
+ xdut.xaux.gate1 xdut.xaux.gate2 xdut.xaux.gate3 xdut.xaux.gate4 xdut.xaux.gate5 xdut.xaux.gate6 xdut.xaux.gate7
tran 50u $&t_stop 0 100u
let error = abs(v(out) - v(vref))
let t_wake = -1
meas tran t_wake find time when error=0.01 cross=last
meas tran out_end avg v(out) from={t_stop - 10m} to=$&t_stop
meas tran vref_end avg v(vref) from={t_stop - 10m} to=$&t_stop
meas tran imic_end avg i(vmeter) from={t_stop - 10m} to=$&t_stop
meas tran imic_peak max i(vmeter) from=$&t_release to=$&t_stop
let end_error_mv = 1000*abs(out_end - vref_end)
let t_wake_ms = 1000*(t_wake - t_release)
let imic_end_ua = 1e6*imic_end
let imic_peak_ua = 1e6*imic_peak
echo "end_error_mv = $&end_error_mv"
echo "imic_end_ua = $&imic_end_ua"
echo "imic_peak_ua = $&imic_peak_ua"
if end_error_mv gt 10
  echo "pd_wake: out is not within 10 mV of vref at the end of the run"
else
  echo "t_wake_ms = $&t_wake_ms"
end
.endc
.include benches/taps_guard.spice
.end
