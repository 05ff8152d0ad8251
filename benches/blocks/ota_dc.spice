KOKSA servo OTA, DC transfer, input low-pass and boost
.param ctl_v=1.5
.include ip/koksa_ota.spice

* supplies and reference
vsupply vdd 0 {vdd}
vref vref 0 1.2

* bias emulation, PTAT over rppd
b_tail vdd itail i={75p*260/rsh_rppd}*(temper+273.15)/300.15
b_boost vdd iboost i={1n*260/rsh_rppd}*(temper+273.15)/300.15

* ctl held, out and sense swept
vctl ctl 0 {ctl_v}
vout out 0 dc 1.2 ac 1
vsense sense 0 1.2
x1 vdd 0 vref out sense ctl itail iboost ifast 0 vdd 0 vdd koksa_ota

* Add a 100 Tohm shunt on every node so that the pA nodes converge. It adds
* 0.01 pS to each node, far below the OTA output conductance.
.options method=gear reltol=1e-4 abstol=1e-14 rshunt=1e14
.control
echo "ota_dc: operating point"
op
let i_supply_na = -1e9*i(vsupply)
echo "i_supply_na = $&i_supply_na"

echo "ota_dc: sweep out, sense at vref"
dc vout 0.15 2.25 5m
let iota = i(vctl)
let gm = -deriv(iota)
meas dc gm_s find gm at=1.2
meas dc offset_v when iota=0 cross=1
meas dc i_sink find iota at=2.2
meas dc i_source find iota at=0.2
let gm_ns = gm_s*1e9
let offset_mv = (offset_v-1.2)*1e3
let i_sink_pa = -i_sink*1e12
let i_source_pa = i_source*1e12
echo "gm_ns = $&gm_ns"
echo "offset_mv = $&offset_mv"
echo "i_sink_pa = $&i_sink_pa"
echo "i_source_pa = $&i_source_pa"

* linearity: the current at +-0.5 V against the tangent at vref
meas dc i_plus find iota at=1.7
meas dc i_minus find iota at=0.7
let linear_plus_pct = 100*i_plus/(-0.5*gm_s)
let linear_minus_pct = 100*i_minus/(0.5*gm_s)
echo "linear_plus_pct = $&linear_plus_pct"
echo "linear_minus_pct = $&linear_minus_pct"

echo "ota_dc: sweep sense, out at vref"
dc vsense 0.55 1.85 1m
let iboost = i(vctl)
meas dc trip_hi when iboost=-1n cross=1
meas dc trip_lo when iboost=1n cross=last
meas dc i_pull find iboost at=0.6
meas dc i_push find iboost at=1.8
meas dc i_dead_max max iboost from=1.15 to=1.25
meas dc i_dead_min min iboost from=1.15 to=1.25
let boost_trip_hi_mv = (1.2-trip_hi)*1e3
let boost_trip_lo_mv = (trip_lo-1.2)*1e3
let boost_pull_na = -i_pull*1e9
let boost_push_na = i_push*1e9
echo "boost_trip_hi_mv = $&boost_trip_hi_mv"
echo "boost_trip_lo_mv = $&boost_trip_lo_mv"
echo "boost_pull_na = $&boost_pull_na"
echo "boost_push_na = $&boost_push_na"

echo "ota_dc: input low-pass and divider"
ac dec 20 1 20k
let h = vm(x1.in_2)
meas ac h_dc find h at=1
let hn = h/h_dc
meas ac lowpass_hz when hn=0.7071 fall=1
meas ac h_100 find hn at=100
meas ac h_200 find hn at=200
meas ac h_10k find hn at=10k
let divider = h_dc
let lowpass_100_db = 20*log10(h_100)
let lowpass_200_db = 20*log10(h_200)
let lowpass_10k_db = 20*log10(h_10k)
echo "divider = $&divider"
echo "lowpass_hz = $&lowpass_hz"
echo "lowpass_100_db = $&lowpass_100_db"
echo "lowpass_200_db = $&lowpass_200_db"
echo "lowpass_10k_db = $&lowpass_10k_db"
.endc
.end
