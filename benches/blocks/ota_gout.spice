KOKSA servo OTA, output conductance, ctl range and leakage
.include ip/koksa_ota.spice

* supplies and reference
vsupply vdd 0 {vdd}
vref vref 0 1.2

* bias emulation, PTAT over rppd
* tail_on scales the tail current so that the leakage run can switch it off.
vtail_on tail_on 0 1
b_tail vdd itail i={75p*260/rsh_rppd}*(temper+273.15)/300.15*v(tail_on)
b_boost vdd iboost i={1n*260/rsh_rppd}*(temper+273.15)/300.15

* ctl swept, out held near vref
vctl ctl 0 1.5
vout out 0 1.2
x1 vdd 0 vref out vref ctl itail iboost ifast 0 vdd 0 vdd koksa_ota

* Add a 100 Tohm shunt on every node so that the pA nodes converge. It adds
* 0.01 pS to each node, far below the OTA output conductance.
.options method=gear reltol=1e-4 abstol=1e-14 rshunt=1e14
.control
op
let ctl_hi = v(vdd)-0.3
set ctl_hi = "$&ctl_hi"
let vtop = v(vdd)
set vtop = "$&vtop"

echo "ota_gout: conductance at out = vref"
dc vctl 0.5 3.0 50m
let iota = i(vctl)
let gout = -deriv(iota)
meas dc gout_max_s max gout from=0.9 to=$ctl_hi
meas dc i_zero_ctl when iota=0 cross=1
let gout_max_ps = gout_max_s*1e12
echo "gout_max_ps = $&gout_max_ps"
echo "zero_current_ctl_v = $&i_zero_ctl"

echo "ota_gout: ctl range with 100 mV of drive"
alter vout dc=1.3
dc vctl 0 3.0 5m
let isink = -i(vctl)
meas dc isink_ref find isink at=1.5
let isink_n = isink/isink_ref
meas dc ctl_min_v when isink_n=0.9 cross=1
echo "ctl_min_v = $&ctl_min_v"
alter vout dc=1.1
dc vctl 0 3.0 5m
let isource = i(vctl)
meas dc isource_ref find isource at=1.5
let isource_n = isource/isource_ref
meas dc ctl_max_v when isource_n=0.9 fall=1
let headroom_top_v = $vtop - ctl_max_v
echo "ctl_max_v = $&ctl_max_v"
echo "ctl_headroom_top_v = $&headroom_top_v"

echo "ota_gout: leakage with the tail off"
alter vout dc=1.2
alter vtail_on dc=0
dc vctl 0.9 2.7 10m
let ileak = i(vctl)
meas dc ileak_max max ileak from=0.9 to=$ctl_hi
meas dc ileak_min min ileak from=0.9 to=$ctl_hi
let leak_max_fa = 1e15*ileak_max
let leak_min_fa = 1e15*ileak_min
echo "leak_max_fa = $&leak_max_fa"
echo "leak_min_fa = $&leak_min_fa"
.endc
.end
