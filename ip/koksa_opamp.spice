* KOKSA fast-loop op-amp

.subckt koksa_opamp vdd vss inp inn out ibias

* build the self-cascoded bias diode
xm_bias_top  bias_mid ibias vdd      vdd sg13_hv_pmos w=4u   l=16u ng=1    ; 1 uA unit, overdrive high enough for the stacked cascode
xm_bias_cas  ibias    ibias bias_mid vdd sg13_hv_pmos w=32u  l=1u  ng=4    ; wide, so the unit below keeps about 40 mV above saturation

* filter the gate line to vdd
xr_gate ibias pgate vss rhigh w=0.5u l=150u                                 ; about 400 kohm
xc_gate1 pgate vdd cap_cmim w=36u l=36u                                     ; 3.9 pF in all, corner near 100 kHz
xc_gate2 pgate vdd cap_cmim w=36u l=36u                                     ; second half

* mirror 8 uA into the tail
xm_tail_top  tail_mid pgate vdd      vdd sg13_hv_pmos w=32u  l=16u ng=8    ; 8 units
xm_tail_cas  tail     pgate tail_mid vdd sg13_hv_pmos w=256u l=1u  ng=32   ; wide and short, so it takes little of the tail's headroom

* sense with the input pair
* Each side is four 40/10 um quarters, as drawn in common centroid. LVS merges the quarters and drops the shorted dummies.
xm_in_p1 drain_p inp tail tail sg13_hv_pmos w=40u l=10u ng=2    ; bulk on the tail for headroom at ss_cold, 1600 um2 in all for 1/f noise
xm_in_p2 drain_p inp tail tail sg13_hv_pmos w=40u l=10u ng=2    ; second quarter
xm_in_p3 drain_p inp tail tail sg13_hv_pmos w=40u l=10u ng=2    ; third quarter
xm_in_p4 drain_p inp tail tail sg13_hv_pmos w=40u l=10u ng=2    ; fourth quarter
xm_in_n1 drain_n inn tail tail sg13_hv_pmos w=40u l=10u ng=2    ; equal to its partner, quarter by quarter
xm_in_n2 drain_n inn tail tail sg13_hv_pmos w=40u l=10u ng=2    ; second quarter
xm_in_n3 drain_n inn tail tail sg13_hv_pmos w=40u l=10u ng=2    ; third quarter
xm_in_n4 drain_n inn tail tail sg13_hv_pmos w=40u l=10u ng=2    ; fourth quarter

* load the pair with the mirror
xm_mirror_d  drain_n drain_n vss vss sg13_hv_nmos w=8u l=20u ng=1   ; saturation voltage 0.39 V, keeps drain_p 170 mV clear at ff_hot
xm_mirror_o  drain_p drain_n vss vss sg13_hv_nmos w=8u l=20u ng=1   ; equal to the diode for zero systematic offset

* drive the output with 25 uA
xm_drive     out      drain_p vss      vss sg13_hv_nmos w=100u l=1u  ng=10    ; g_m2 above 420 uS at every corner
xm_load_top  load_mid pgate   vdd      vdd sg13_hv_pmos w=100u l=16u ng=25    ; 25 units
xm_load_cas  out      pgate   load_mid vdd sg13_hv_pmos w=800u l=1u  ng=100   ; cascode, referred to vdd for supply rejection

* compensate with a nulled Miller capacitor
xr_null drain_p comp vss rppd w=1u l=30u                      ; about 7.8 kohm, zero well above the crossover
xc_comp1 comp out cap_cmim w=66u l=66u                        ; 13 pF in all, GBW about 0.45 MHz
xc_comp2 comp out cap_cmim w=66u l=66u                        ; second half of the 13 pF

.ends koksa_opamp
