KOKSA servo OTA, DC transfer and boost
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vdd_v=2.8 ctl_v=1.5
.include ip/koksa_ota.spice

* supplies and reference
vdd vdd 0 {vdd_v}
vref vref 0 1.2

* bias emulation, PTAT over rppd
b_tail vdd itail i={75p*260/rsh_rppd}*(temper+273.15)/300.15
b_boost vdd iboost i={1n*260/rsh_rppd}*(temper+273.15)/300.15

* ctl held, out swept
vctl ctl 0 {ctl_v}
vout out 0 dc 1.2 ac 1
x1 vdd 0 vref out ctl itail iboost koksa_ota

* Add a 100 Tohm shunt on every node so that the pA nodes converge. It adds
* 0.01 pS to each node, far below the OTA output conductance.
.options method=gear reltol=1e-4 abstol=1e-14 rshunt=1e14
.control
echo "ota_dc: operating point"
op
let i_supply_na = -1e9*i(vdd)
echo "i_supply_na = $&i_supply_na"

echo "ota_dc: sweep out"
dc vout 0 2.8 10m
let iota = i(vctl)
let gm = -deriv(iota)
meas dc gm_s find gm at=1.2
meas dc offset_v when iota=0 cross=1
meas dc i_sink find iota at=1.5
meas dc i_source find iota at=0.9
meas dc i_plus424 find iota at=1.624
meas dc i_minus424 find iota at=0.776
meas dc trip_hi when iota=-1n fall=1
meas dc trip_lo when iota=1n fall=1
meas dc i_top find iota at=2.6
meas dc i_bottom find iota at=0.1

* report
let gm_ns = gm_s*1e9
let offset_mv = (offset_v-1.2)*1e3
let i_sink_pa = -i_sink*1e12
let i_source_pa = i_source*1e12
* boost share at the signal peak, over the saturated pair
let boost_leak_hi_pa = (i_sink-i_plus424)*1e12
let boost_leak_lo_pa = (i_minus424-i_source)*1e12
let boost_trip_hi_mv = (trip_hi-1.2)*1e3
let boost_trip_lo_mv = (1.2-trip_lo)*1e3
let boost_pull_na = -i_top*1e9
let boost_push_na = i_bottom*1e9
echo "gm_ns = $&gm_ns"
echo "offset_mv = $&offset_mv"
echo "i_sink_pa = $&i_sink_pa"
echo "i_source_pa = $&i_source_pa"
echo "boost_leak_hi_pa = $&boost_leak_hi_pa"
echo "boost_leak_lo_pa = $&boost_leak_lo_pa"
echo "boost_trip_hi_mv = $&boost_trip_hi_mv"
echo "boost_trip_lo_mv = $&boost_trip_lo_mv"
echo "boost_pull_na = $&boost_pull_na"
echo "boost_push_na = $&boost_push_na"

echo "ota_dc: input low-pass"
ac dec 20 10 20k
meas ac lowpass_hz when vm(x1.out_lp)=0.7071 fall=1
meas ac lowpass_at_10k find vm(x1.out_lp) at=10k
let lowpass_10k_db = 20*log10(lowpass_at_10k)
echo "lowpass_hz = $&lowpass_hz"
echo "lowpass_10k_db = $&lowpass_10k_db"
.endc
.end
