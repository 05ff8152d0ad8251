KOKSA start-up from a slow supply ramp or after a brown-out
.include ip/koksa.spice
.include benches/mic_jfet.spice
.param imic=30u ramp=1m brownout=0
.param vg_settled={-(120p*1.2 + 160p*imic*20k)/1n}
.param t_drop={ramp + 0.4} t_back={ramp + 0.401}
.param t_event={brownout > 0 ? t_back : ramp} t_stop={t_event + 0.6}
.csparam t_event={t_event} t_stop={t_stop}

* supply ramp, then an optional 1 ms brown-out to 1.0 V
vsupply vdd 0 pwl(0 0 {ramp} {vdd} {t_drop} {vdd} {t_drop + 10u} {brownout > 0 ? 1.0 : vdd}
+ {t_back} {brownout > 0 ? 1.0 : vdd} {t_back + 10u} {vdd})
vreference vref_in 0 pwl(0 0 1m 1.2)
rreference vref_in vref 1k
.include benches/aux_idle.spice

* preamplifier, microphone with its settled gate charge, and load
xdut vdd 0 vref mic out aux dvdd tap1 tap2 tap3 tap4 tap5 tap6 tap7 fast pd koksa
vmeter mic drain 0
xmic drain tone 0 mic_jfet imic={imic} vg0={vg_settled}
vtone tone 0 0
cload out 0 100p

.options method=gear reltol=1e-4 abstol=1e-14 rshunt=1e14 gmin=1e-15
.control
tran 50u $&t_stop 0 100u
let error = abs(v(out) - v(vref))

* time from the last supply event until out stays within 100 mV of vref
meas tran t_last find time when error=0.1 cross=last
let t_settle_ms = 1000*(t_last - t_event)
meas tran out_end avg v(out) from={t_stop - 20m} to=$&t_stop
let vout_err_mv = 1000*abs(out_end - 1.2)
meas tran imic_end avg i(vmeter) from={t_stop - 20m} to=$&t_stop
let imic_ua = 1e6*imic_end
echo "t_settle_ms = $&t_settle_ms"
echo "vout_err_mv = $&vout_err_mv"
echo "imic_ua = $&imic_ua"
.endc
.include benches/taps_guard.spice
.end
