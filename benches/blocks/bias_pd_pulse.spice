* koksa_bias restart after a short power-down
.include ip/koksa_bias.spice
.include ip/koksa_opamp.spice
.include ip/koksa_cancel.spice
.include ip/koksa_ota.spice
.param t_enter=1m t_pd=5m t_stop=60m
.param t_release={t_enter + t_pd}
.csparam t_release={t_release} t_stop={t_stop}

vsupply vdd 0 {vdd}
vreference vref_in 0 1.2
rreference vref_in vref 1k

* power down from the running state for t_pd
vpd pd 0 dc 0 pwl(0 0 {t_enter} 0 {t_enter + 100n} {vdd} {t_release} {vdd} {t_release + 100n} 0)
vpd_n pd_n 0 dc {vdd} pwl(0 {vdd} {t_enter} {vdd} {t_enter + 100n} 0 {t_release} 0 {t_release + 100n} {vdd})

* bias with its real loads
xbias vdd 0 iop icas itail iboost ifast pd pd_n koksa_bias
vm_iop iop_load iop 0
vm_icas icas_load icas 0
vm_itail itail itail_load 0
vm_iboost iboost iboost_load 0
xamp vdd 0 vref amp amp iop_load koksa_opamp
xcancel vdd 0 vdd vref icas_load koksa_cancel
xota vdd 0 vref amp vref vdd itail_load iboost_load ifast 0 vdd pd pd_n koksa_ota

* Steer the operating point to the running state, because the unstarted state is a solution too.
.nodeset v(xbias.ngate)=0.56 v(xbias.nstack)=1.28 v(xbias.pgate)={vdd-0.86}
+ v(xbias.ratio_drain)=0.56 v(xbias.ratio_source)=0.044 v(xbias.kick)={vdd}
+ v(xbias.nbias)=0.56 v(xbias.cas_line)=0.8 v(xbias.cbias)=0.8
+ v(xbias.tail1)={vdd-0.65} v(xbias.tail2)=0.43 v(xbias.tail3)={vdd-0.47}
+ v(xbias.iop_mid)=0.18 v(xbias.icas_mid)=0.18
.options method=gear reltol=1e-4 abstol=1e-14 itl1=1000 rshunt=1e14

.control
op
let iref = @n.xbias.xmn_ratio.nsg13_hv_nmos[ids]
if iref lt 0.5e-6 or v(xbias.kick) lt v(vdd) - 0.5
  echo "bias_pd_pulse void: operating point is not the running state (iref $&iref A)"
  quit 1
end
let settled_iop = i(vm_iop)
set iop_ref = $&settled_iop

* power down briefly, then time iop back within 1 % of its running value
save i(vm_iop) xbias.kick
tran 2u $&t_stop 0 100u
meas tran kick_at_release find v(xbias.kick) at=$&t_release
let iop_error = abs(i(vm_iop)/$iop_ref - 1)
meas tran iop_last find time when iop_error=0.01 cross=last
meas tran iop_end avg iop_error from={t_stop - 5m} to={t_stop - 1u}
let t_iop_ms = 1000*(iop_last - t_release)
let err_pct = 100*iop_end
echo "kick_at_release_v = $&kick_at_release"
echo "err_pct = $&err_pct"
if err_pct gt 1
  echo "bias_pd_pulse: iop is not back within 1 % at the end of the run"
else
  echo "t_iop_ms = $&t_iop_ms"
end
.endc
.end
