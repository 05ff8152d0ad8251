* KOKSA servo OTA

.subckt koksa_ota vdd vss vref out sense ctl itail iboost ifast fast fast_n pd pd_n

* input divider and low-pass
* The pair sees half of the output's excursion from vref, behind a two-pole
* low-pass with its corner at 30 to 54 Hz. A lopsided 100 Hz tone then reaches
* the pair at tens of mV, where it is linear, so the servo nulls the mean of out
* and not its median.
xr_in1 out in_a vss rhigh w=0.5u l=70u b=66      ; 14 Mohm each, 42 Mohm a section
xr_in2 in_a in_b vss rhigh w=0.5u l=70u b=66
xr_in3 in_b in_1 vss rhigh w=0.5u l=70u b=66
xr_in4 in_1 in_c vss rhigh w=0.5u l=70u b=66
xr_in5 in_c in_d vss rhigh w=0.5u l=70u b=66
xr_in6 in_d in_2 vss rhigh w=0.5u l=70u b=66
xr_div1 in_2 div_a vss rhigh w=0.5u l=70u b=66   ; 84 Mohm to vref halves the excursion
xr_div2 div_a div_b vss rhigh w=0.5u l=70u b=66
xr_div3 div_b div_c vss rhigh w=0.5u l=70u b=66
xr_div4 div_c div_d vss rhigh w=0.5u l=70u b=66
xr_div5 div_d div_e vss rhigh w=0.5u l=70u b=66
xr_div6 div_e vref vss rhigh w=0.5u l=70u b=66

* fast filter shunts
* In the window each section gets a shunt of a fifteenth of its own resistance, so both poles
* move up 16 times with the tail. The shunts are equal units, one on each 42 Mohm section and
* two on the divider, which therefore keeps its two. Transmission gates stay on with out at
* either rail.
xm_fast_in1_n out fast fast_in1 vss sg13_hv_nmos w=2u l=1u ng=1      ; small against 2.8 Mohm, little charge on the nodes
xm_fast_in1_p out fast_n fast_in1 vdd sg13_hv_pmos w=2u l=1u ng=1      ; as large as the NMOS, so their edge charges roughly cancel
xr_fast_in1 fast_in1 in_1 vss rhigh w=0.5u l=67u b=13                ; 2.8 Mohm, 42 Mohm / 15
xm_fast_in2_n in_1 fast fast_in2 vss sg13_hv_nmos w=2u l=1u ng=1
xm_fast_in2_p in_1 fast_n fast_in2 vdd sg13_hv_pmos w=2u l=1u ng=1
xr_fast_in2 fast_in2 in_2 vss rhigh w=0.5u l=67u b=13
xm_fast_div_n in_2 fast fast_div1 vss sg13_hv_nmos w=2u l=1u ng=1
xm_fast_div_p in_2 fast_n fast_div1 vdd sg13_hv_pmos w=2u l=1u ng=1
xr_fast_div1 fast_div1 fast_div2 vss rhigh w=0.5u l=67u b=13         ; two units, 84 Mohm / 15
xr_fast_div2 fast_div2 vref vss rhigh w=0.5u l=67u b=13

* The filter capacitors are HV gate oxide, 2.8 times denser than MIM, inverted at
* the 1.2 V that these nodes keep. No DC flows in them, so their C(V) cannot move
* the mean.
xc_in1a vss in_1 vss vss sg13_hv_nmos w=120u l=30u ng=4   ; 15 pF each, 60 pF per node
xc_in1b vss in_1 vss vss sg13_hv_nmos w=120u l=30u ng=4
xc_in1c vss in_1 vss vss sg13_hv_nmos w=120u l=30u ng=4
xc_in1d vss in_1 vss vss sg13_hv_nmos w=120u l=30u ng=4
xc_in2a vss in_2 vss vss sg13_hv_nmos w=120u l=30u ng=4
xc_in2b vss in_2 vss vss sg13_hv_nmos w=120u l=30u ng=4
xc_in2c vss in_2 vss vss sg13_hv_nmos w=120u l=30u ng=4
xc_in2d vss in_2 vss vss sg13_hv_nmos w=120u l=30u ng=4

* tail mirror
xm_tail_ref itail itail vss vss sg13_hv_nmos w=10u l=20u ng=10    ; 1 um fingers set the 16:10 ratio
xm_tail tail itail vss vss sg13_hv_nmos w=16u l=20u ng=16         ; the divider halves gm, so the tail is raised to keep f_L

* fast tail
xm_fast_ref ifast ifast vss vss sg13_hv_nmos w=2u l=8u ng=2       ; small gate on the 0.9 nA line
xm_fast steer ifast vss vss sg13_hv_nmos w=4u l=8u ng=4           ; twice ifast, 15 normal tails

* steer the fast tail into the pair or to vdd
* With the window closed the dump leg holds steer about 1 V above the tail node, so the tail
* leg's gate sits 0.5 V below the tail node and its leakage stays in the fA.
xm_steer_tail tail fast steer vss sg13_hv_nmos w=1u l=2u ng=1     ; long enough to keep DIBL out of the off leg
xm_steer_dump vdd fast_n steer vss sg13_hv_nmos w=1u l=2u ng=1     ; twin of the tail leg, held 0.5 V off in the window as that leg is outside it

* input pair, out on the inverting side
xm_in_ref mirror vref tail vss sg13_hv_nmos w=2u l=40u ng=1       ; low W/L drops the tail node for ctl range, large area for offset
xm_in_out ctl in_2 tail vss sg13_hv_nmos w=2u l=40u ng=1

* mirror load
xm_load_ref mirror mirror vdd vdd sg13_hv_pmos w=2u l=20u ng=1    ; long L for output conductance
xm_load ctl mirror vdd vdd sg13_hv_pmos w=2u l=20u ng=1

* integrating capacitor, top plate on ctl
xc_int1 ctl vdd cap_cmim w=74.5u l=74.5u      ; 12 x 5550 um2, 100 pF
xc_int2 ctl vdd cap_cmim w=74.5u l=74.5u
xc_int3 ctl vdd cap_cmim w=74.5u l=74.5u
xc_int4 ctl vdd cap_cmim w=74.5u l=74.5u
xc_int5 ctl vdd cap_cmim w=74.5u l=74.5u
xc_int6 ctl vdd cap_cmim w=74.5u l=74.5u
xc_int7 ctl vdd cap_cmim w=74.5u l=74.5u
xc_int8 ctl vdd cap_cmim w=74.5u l=74.5u
xc_int9 ctl vdd cap_cmim w=74.5u l=74.5u
xc_int10 ctl vdd cap_cmim w=74.5u l=74.5u
xc_int11 ctl vdd cap_cmim w=74.5u l=74.5u
xc_int12 ctl vdd cap_cmim w=74.5u l=74.5u

* wire loads
cw_cint_plate vdd vss 0.4p     ; bottom plate of C_int to substrate
cw_ctl ctl vss 5f              ; 50 um to M_c over a vdd shield

* boost bias distribution
xm_bst_ref iboost iboost vss vss sg13_hv_nmos w=1u l=4u ng=1     ; 1 nA in from bias
xm_bst_tail_hi tail_hi iboost vss vss sg13_hv_nmos w=4u l=4u ng=4   ; 4 nA for each detector tail and dead-zone sink
xm_bst_dead_hi dead_hi iboost vss vss sg13_hv_nmos w=4u l=4u ng=4
xm_bst_feed bias_p iboost vss vss sg13_hv_nmos w=1u l=4u ng=1
xm_bst_pref bias_p bias_p vdd vdd sg13_hv_pmos w=1u l=4u ng=1
xm_bst_tail_lo tail_lo bias_p vdd vdd sg13_hv_pmos w=4u l=4u ng=4
xm_bst_dead_lo dead_lo bias_p vdd vdd sg13_hv_pmos w=4u l=4u ng=4

* detect sense below vref
* The sense node leaves vref only when the op-amp has lost regulation, so the
* boost cannot act on any output that the op-amp still drives linearly. The 16:1
* pair trips when the vref side takes half of the tail, U_T ln 16 (about 0.1 V) down.
xm_hi_sense vdd sense tail_hi vss sg13_hv_nmos w=8u l=2u ng=4     ; W/L 16 times xm_hi_vref
xm_hi_vref sense_hi vref tail_hi vss sg13_hv_nmos w=1u l=4u ng=1
xm_hi_pref sense_hi sense_hi vdd vdd sg13_hv_pmos w=1u l=2u ng=1
xm_hi_pgain dead_hi sense_hi vdd vdd sg13_hv_pmos w=2u l=2u ng=2   ; twice the vref branch against the dead-zone sink

* pull ctl down
* The dead-zone sink holds dead_hi at vss until the vref branch passes half of
* its tail, so the pull device leaks nothing in normal operation.
xm_hi_nref dead_hi dead_hi vss vss sg13_hv_nmos w=1u l=4u ng=1
xm_hi_pull ctl dead_hi vss vss sg13_hv_nmos w=2u l=4u ng=2       ; up to 8 nA, C_int slews at 80 V/s, W/L 0.5 keeps its leakage small

* pull ctl down harder in the window
* The switch on ctl is a PMOS, because an NMOS junction there would add capacitance to vss
* and open a supply path around C_int. It is kept small, because the charge that it releases
* onto ctl when the window closes reaches out through the gain of M_c.
xm_hi_fast pull_down dead_hi vss vss sg13_hv_nmos w=30u l=4u ng=30    ; 15 times xm_hi_pull
xm_hi_switch ctl fast_n pull_down vdd sg13_hv_pmos w=0.5u l=0.5u ng=1   ; held 1 V off by ctl below vdd, ample for the 0.1 uA pull
xm_hi_hold pull_down fast_n vss vss sg13_hv_nmos w=0.5u l=8u ng=1      ; weak, it only pins the idle node for the operating point

* detect sense above vref
xm_lo_sense vss sense tail_lo tail_lo sg13_hv_pmos w=8u l=2u ng=4 ; W/L 16 times xm_lo_vref
xm_lo_vref sense_lo vref tail_lo tail_lo sg13_hv_pmos w=1u l=4u ng=1
xm_lo_nref sense_lo sense_lo vss vss sg13_hv_nmos w=1u l=2u ng=1
xm_lo_ngain dead_lo sense_lo vss vss sg13_hv_nmos w=2u l=2u ng=2

* pull ctl up
xm_lo_pref dead_lo dead_lo vdd vdd sg13_hv_pmos w=1u l=4u ng=1
xm_lo_pull ctl dead_lo vdd vdd sg13_hv_pmos w=2u l=4u ng=2

* pull ctl up harder in the window
* The switch sits on ctl, as on the pull-down side, because the leakage of xm_lo_fast's 30 um
* drain junction on ctl moved out by 1.6 mV at ff_hot. With the window closed xm_lo_hold takes
* pull_up to vss, so the switch sits 1 V off.
xm_lo_fast pull_up dead_lo vdd vdd sg13_hv_pmos w=30u l=4u ng=30      ; 15 times xm_lo_pull
xm_lo_switch ctl fast_n pull_up vdd sg13_hv_pmos w=0.5u l=0.5u ng=1   ; small junction and channel on ctl, ample for the 0.1 uA pull
xm_lo_hold pull_up fast_n vss vss sg13_hv_nmos w=0.5u l=8u ng=1        ; weak, it only pins the idle node and sinks the leakage of xm_lo_fast

* hold ctl at vdd in power-down
xm_pd_ctl ctl pd_n vdd vdd sg13_hv_pmos w=1u l=10u ng=1            ; W/L 0.1 leaks 0.06 pA at zero V_GS at ff_hot, still strong enough to empty C_int in tens of us

.ends koksa_ota
