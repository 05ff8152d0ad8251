* koksa_bias start-up from a slow ramp or after a brown-out
.include ip/koksa_bias.spice
.include ip/koksa_opamp.spice
.include ip/koksa_cancel.spice
.include ip/koksa_ota.spice
.param ramp=1m brownout=0
.param t_drop={ramp + 50m} t_back={ramp + 51m}
.param t_event={brownout > 0 ? t_back : ramp} t_stop={t_event + 60m}
.csparam t_event={t_event} t_stop={t_stop}

* Give the supply its full value as a DC value, so that the operating point is taken at full
* supply while the transient, which skips it, ramps from 0 V.
vsupply vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd} {t_drop} {vdd} {t_drop + 10u} {brownout > 0 ? 1.0 : vdd}
+ {t_back} {brownout > 0 ? 1.0 : vdd} {t_back + 10u} {vdd})
vreference vref_in 0 1.2
rreference vref_in vref 1k

* bias with its real loads
xbias vdd 0 iop icas itail iboost ifast 0 vdd koksa_bias
vm_iop iop_load iop 0
vm_icas icas_load icas 0
vm_itail itail itail_load 0
vm_iboost iboost iboost_load 0
xamp vdd 0 vref amp amp iop_load koksa_opamp
xcancel vdd 0 vdd vref icas_load koksa_cancel
xota vdd 0 vref amp vref vdd itail_load iboost_load ifast 0 vdd 0 vdd koksa_ota

* Steer the operating point to the running state, because the unstarted state is a solution too.
.nodeset v(xbias.ngate)=0.56 v(xbias.nstack)=1.28 v(xbias.pgate)={vdd-0.86}
+ v(xbias.ratio_drain)=0.56 v(xbias.ratio_source)=0.044 v(xbias.kick)={vdd}
+ v(xbias.nbias)=0.56 v(xbias.cas_line)=0.8 v(xbias.cbias)=0.8
+ v(xbias.tail1)={vdd-0.65} v(xbias.tail2)=0.43 v(xbias.tail3)={vdd-0.47}
+ v(xbias.iop_mid)=0.18 v(xbias.icas_mid)=0.18
.options method=gear reltol=1e-4 itl1=1000

.control
op
let iref = @n.xbias.xmn_ratio.nsg13_hv_nmos[ids]
if iref lt 0.5e-6 or v(xbias.kick) lt v(vdd) - 0.5
  echo "bias_restart void: operating point is not the running state (iref $&iref A)"
  quit 1
end
let settled_iop = i(vm_iop)
let settled_itail = i(vm_itail)
set iop_ref = $&settled_iop
set itail_ref = $&settled_itail

* ramp from 0 V, with the brown-out if asked
save i(vm_iop) i(vm_itail)
tran 2u $&t_stop 0 50u uic

* time from the last supply event until each current stays within 10 % of its settled value
let iop_error = abs(i(vm_iop)/$iop_ref - 1)
let itail_error = abs(i(vm_itail)/$itail_ref - 1)
meas tran iop_last find time when iop_error=0.1 cross=last
meas tran itail_last find time when itail_error=0.1 cross=last
let t_iop_ms = 1000*(iop_last - t_event)
let t_itail_ms = 1000*(itail_last - t_event)
meas tran iop_end avg iop_error from={t_stop - 1m} to=$&t_stop
meas tran itail_end avg itail_error from={t_stop - 1m} to=$&t_stop
let err_pct = 100*max(iop_end, itail_end)
echo "t_iop_ms = $&t_iop_ms"
echo "t_itail_ms = $&t_itail_ms"
echo "err_pct = $&err_pct"
.endc
.end
