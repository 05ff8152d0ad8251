KOKSA servo start-up with the boost
.param imic=30u gc=50u rf=200k vsg_c=1.1
.param ctl_ideal={vdd-vsg_c-imic/gc}
.param ctl_start={ctl_ideal+7u/gc}
.include ip/koksa_ota.spice

* supplies and reference
vsupply vdd 0 {vdd}
vref vref 0 1.2

* bias emulation, PTAT over rppd
b_tail vdd itail i={75p*260/rsh_rppd}*(temper+273.15)/300.15
b_boost vdd iboost i={1n*260/rsh_rppd}*(temper+273.15)/300.15

* preamplifier model, clipped 0.1 V inside the rails
* The sense node leaves vref by the clipped part of the output, up to 0.6 V, as the
* microphone or the cancellation source pulls it once the op-amp saturates.
b_ideal ideal 0 v=v(vref)+{rf}*({imic}-max({gc}*(v(vdd)-v(ctl)-{vsg_c}),0))
b_out out 0 v=max(min(v(ideal), v(vdd)-0.1), 0.1)
b_sense sense 0 v=v(vref)+max(min(v(out)-v(ideal), 0.6), -0.6)
x1 vdd 0 vref out sense ctl itail iboost ifast 0 vdd 0 vdd koksa_ota

* start with ctl away from its settled value
.ic v(ctl)={ctl_start}

.options method=gear reltol=1e-4 abstol=1e-14 rshunt=1e14
.control
echo "ota_startup: out 1.4 V above vref"
tran 0.2m 400m
let err = abs(v(out)-v(vref))
meas tran out_start find v(out) at=0
meas tran t_settle when err=0.1 cross=last
meas tran err_end find err at=400m
let t_settle_ms = 1e3*t_settle
let err_end_mv = 1e3*err_end
echo "out_start_v = $&out_start"
echo "t_settle_ms = $&t_settle_ms"
echo "err_end_mv = $&err_end_mv"

echo "ota_startup: power-up, ctl at vdd"
alterparam ctl_start={vdd}
reset
tran 0.2m 400m
let err = abs(v(out)-v(vref))
meas tran ctl_start find v(ctl) at=0
meas tran t_settle when err=0.1 cross=last
meas tran err_end find err at=400m
echo "ctl_start_powerup_v = $&ctl_start"
let t_settle_powerup_ms = 1e3*t_settle
let err_end_powerup_mv = 1e3*err_end
echo "t_settle_powerup_ms = $&t_settle_powerup_ms"
echo "err_end_powerup_mv = $&err_end_powerup_mv"

echo "ota_startup: out 1.1 V below vref"
alterparam ctl_start={ctl_ideal-5.5u/gc}
reset
tran 0.2m 400m
let err = abs(v(out)-v(vref))
meas tran out_start find v(out) at=0
meas tran t_settle when err=0.1 cross=last
meas tran err_end find err at=400m
let t_settle_low_ms = 1e3*t_settle
let err_end_low_mv = 1e3*err_end
echo "out_start_low_v = $&out_start"
echo "t_settle_low_ms = $&t_settle_low_ms"
echo "err_end_low_mv = $&err_end_low_mv"
.endc
.end
