KOKSA supply power, settled
.include ip/koksa.spice
.include benches/mic_jfet.spice
.param imic=30u
.csparam supply={vdd}

vsupply vdd 0 {vdd}
.include benches/fixture.spice
.include benches/aux_idle.spice
xdut vdd 0 vref mic out aux dvdd tap1 tap2 tap3 tap4 tap5 tap6 tap7 fast pd koksa
xmic drain tone 0 mic_jfet imic={imic} rgate=100meg
vtone tone 0 0

.options method=gear reltol=1e-4 abstol=1e-14 rshunt=1e14 gmin=1e-15
.control
op
.endc
.include benches/guard.spice
.control
* average the supply current less the microphone current it delivers
tran 10u 2m 0 20u
meas tran supply_current avg i(vsupply) from=1m to=2m
meas tran mic_current avg i(vmeter) from=1m to=2m
let p_uw = 1e6*supply*(-supply_current - mic_current)
echo "p_uw = $&p_uw"
.endc
.end
