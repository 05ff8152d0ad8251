* KOKSA cancellation source
.param vsense=1.2 rf=200k

.include ip/koksa_cancel.spice
.options method=gear reltol=1e-4

* set supplies and bias
vdd vdd 0 dc {vdd} ac 0
ibias ibias 0 dc 1u

* refer ctl to vdd, as C_int holds it
vctl vdd ctl dc 1.5 ac 0
xcancel vdd 0 ctl sense ibias koksa_cancel

* hold sense at vref and scale its current by Rf
vsense sense 0 dc {vsense} ac 0
hout nout 0 vsense {rf}

.control
echo "cancel_source: current against ctl"
dc vctl 0.2 3.0 2m
let isense = i(vsense)
let ctl = v(ctl)
let drop = v(vdd) - v(ctl)
let supply = v(vdd)[0]
meas dc drop15 find drop when isense=15u cross=1
meas dc drop30 find drop when isense=30u cross=1
meas dc drop41 find drop when isense=41u cross=1
let ctl_15 = supply - drop15
let ctl_30 = supply - drop30
let ctl_41 = supply - drop41
echo "ctl_15_v = $&ctl_15"
echo "ctl_30_v = $&ctl_30"
echo "ctl_41_v = $&ctl_41"
set drop15_keep = $&drop15
set drop30_keep = $&drop30
meas dc imax_ctl09 find isense when ctl=0.9 cross=1
let imax_ctl09_ua = 1e6*imax_ctl09
echo "imax_ctl09_ua = $&imax_ctl09_ua"
meas dc imax_any max isense
let imax_any_ua = 1e6*imax_any
echo "imax_any_ua = $&imax_any_ua"

echo "cancel_source: operating point at 30 uA"
alter vctl dc = $drop30_keep
op
print i(vsense) v(xcancel.source) v(xcancel.drain) v(xcancel.cascode) v(ibias) v(xcancel.nref)
print @n.xcancel.xm_source.nsg13_hv_pmos[vds] @n.xcancel.xm_source.nsg13_hv_pmos[vdss] @n.xcancel.xm_source.nsg13_hv_pmos[gm]
print @n.xcancel.xm_cascode.nsg13_hv_pmos[vds] @n.xcancel.xm_cascode.nsg13_hv_pmos[vdss]
print @n.xcancel.xm_nref_sink.nsg13_hv_nmos[vds] @n.xcancel.xm_nref_sink.nsg13_hv_nmos[vdss]
let cgg_ctl_pf = 1e12*@n.xcancel.xm_source.nsg13_hv_pmos[cgg]
echo "cgg_ctl_pf = $&cgg_ctl_pf"

echo "cancel_source: output resistance at 30 uA"
alter vsense ac = 1
ac dec 10 10 100k
let rout = 1/mag(i(vsense))
meas ac rout30_1k find rout at=1k
let rout30_gohm = rout30_1k/1e9
echo "rout30_gohm = $&rout30_gohm"

echo "cancel_source: supply coupling at 30 uA"
alter vsense ac = 0
alter vdd ac = 1
ac dec 10 10 100k
let gvdd = mag(i(vsense))
meas ac gvdd30_1k find gvdd at=1k
let out_per_vdd_mv = 1e3*200e3*gvdd30_1k
echo "out_per_vdd_mv = $&out_per_vdd_mv"

echo "cancel_source: noise at 30 uA, scaled by Rf"
alter vdd ac = 0
noise v(nout) vsense dec 20 100 10k
let vn30_uv = 1e6*onoise_total
echo "vn30_uvrms = $&vn30_uv"

echo "cancel_source: output resistance at 15 uA"
alter vctl dc = $drop15_keep
alter vsense ac = 1
ac dec 10 10 100k
let rout = 1/mag(i(vsense))
meas ac rout15_1k find rout at=1k
let rout15_gohm = rout15_1k/1e9
echo "rout15_gohm = $&rout15_gohm"
.endc
.end
