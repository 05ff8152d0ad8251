* KOKSA core

.include koksa_opamp.spice
.include koksa_cancel.spice

.subckt koksa_core vdd vss vref mic sense out ctl iop icas vdd_amp

* close the loop around the op-amp
* The op-amp senses the pad on a pin of its own and takes its supply on another. The top
* level ties them to mic and vdd, so benches can open the loop and split the supply paths.
xopamp vdd_amp vss vref sense out iop koksa_opamp

* feed back through 200 kohm in four segments
xr_feedback1 out     rf_1    vss rppd w=1u l=193.4u   ; rppd spreads +-10 %, rhigh would move the gain by 2.5 dB
xr_feedback2 rf_1    rf_2    vss rppd w=1u l=193.4u
xr_feedback3 rf_2    rf_3    vss rppd w=1u l=193.4u
xr_feedback4 rf_3    mic     vss rppd w=1u l=193.4u

* set the upper corner with 40 pF, bottom plates on out
xc_feedback1 mic out cap_cmim w=73u l=73u
xc_feedback2 mic out cap_cmim w=73u l=73u
xc_feedback3 mic out cap_cmim w=73u l=73u
xc_feedback4 mic out cap_cmim w=73u l=73u
xc_feedback5 mic out cap_cmim w=73u l=73u

* cancel the microphone current
xcancel vdd vss ctl mic icas koksa_cancel

.ends koksa_core
