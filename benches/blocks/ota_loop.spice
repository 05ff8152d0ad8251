KOKSA servo loop with an ideal cancellation source
.param imic=30u gc=50u rf=200k vsg_c=1.1
.include ip/koksa_ota.spice

* supplies and reference
vsupply vdd 0 {vdd}
vref vref 0 1.2

* bias emulation, PTAT over rppd
b_tail vdd itail i={75p*260/rsh_rppd}*(temper+273.15)/300.15
b_boost vdd iboost i={1n*260/rsh_rppd}*(temper+273.15)/300.15

* preamplifier model: out = vref + rf*(imic - i_cancel)
imic 0 out dc {imic} ac 0
b_cancel out 0 i={gc}*(v(vdd)-v(ctl)-{vsg_c})
r_f out vref {rf}

* loop broken at the OTA input for ac only
vinj ota_in out dc 0 ac 1
x1 vdd 0 vref ota_in vref ctl itail iboost ifast 0 vdd 0 vdd koksa_ota

* Add a 100 Tohm shunt on every node so that the pA nodes converge. It adds
* 0.01 pS to each node, far below the OTA output conductance.
.options method=gear reltol=1e-4 abstol=1e-14 rshunt=1e14
.control
echo "ota_loop: operating point"
op
let vout_err_mv = 1e3*(v(out)-v(vref))
let ctl_v = v(ctl)
echo "vout_err_mv = $&vout_err_mv"
echo "ctl_v = $&ctl_v"

echo "ota_loop: loop gain"
ac dec 40 0.01 100k
let t = -v(out)/v(ota_in)
let tmag = mag(t)
let tph = 180/pi*cph(t)
meas ac f_low_hz when tmag=1 fall=1
meas ac tph_c find tph when tmag=1 fall=1
meas ac t_dc find tmag at=0.01
let pm_deg = 180+tph_c
let dc_gain = t_dc
echo "f_low_hz = $&f_low_hz"
echo "pm_deg = $&pm_deg"
echo "loop_gain_at_10mhz = $&dc_gain"

echo "ota_loop: closed-loop response"
alter @vinj[acmag]=0
alter @imic[acmag]=1
ac dec 40 0.1 10k
meas ac z_band find vm(out) at=5k
let z = vm(out)/z_band
meas ac f_3db_hz when z=0.7071 rise=1
echo "f_3db_hz = $&f_3db_hz"
.endc
.end
