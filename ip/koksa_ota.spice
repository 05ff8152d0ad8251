* KOKSA servo OTA

.subckt koksa_ota vdd vss vref out ctl itail iboost

* input low-pass, about 250 Hz
* The linear pair sees out only through this filter. Loud treble would otherwise
* be rectified at the tail node, which can fall no faster than I_tail/C_node.
xr_lp1 out lp1 vss rhigh w=0.5u l=35u b=66     ; 7 Mohm each, 28 Mohm in all
xr_lp2 lp1 lp2 vss rhigh w=0.5u l=35u b=66
xr_lp3 lp2 lp3 vss rhigh w=0.5u l=35u b=66
xr_lp4 lp3 out_lp vss rhigh w=0.5u l=35u b=66
xc_lp1 out_lp vss cap_cmim w=66.7u l=66.7u     ; 20 pF in all
xc_lp2 out_lp vss cap_cmim w=66.7u l=66.7u
xc_lp3 out_lp vss cap_cmim w=66.7u l=66.7u

* tail mirror
* The tail is 19/20 of itail, which centres f_L in its window and keeps the
* fast, hot corner under 22 Hz.
xm_tail_ref itail itail vss vss sg13_hv_nmos w=20u l=20u ng=20    ; 1 um fingers set the 19:20 ratio
xm_tail tail itail vss vss sg13_hv_nmos w=19u l=20u ng=19

* input pair, out on the inverting side
xm_in_ref mirror vref tail vss sg13_hv_nmos w=2u l=40u ng=1       ; low W/L drops the tail node for ctl range, large area for offset
xm_in_out ctl out_lp tail vss sg13_hv_nmos w=2u l=40u ng=1

* mirror load
xm_load_ref mirror mirror vdd vdd sg13_hv_pmos w=2u l=20u ng=1    ; long L for output conductance, mirror pole near 2 kHz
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
xm_bst_ref iboost iboost vss vss sg13_hv_nmos w=1u l=4u ng=1     ; 1 nA in from bias, copied 1:1
xm_bst_tail_hi tail_hi iboost vss vss sg13_hv_nmos w=1u l=4u ng=1
xm_bst_dead_hi dead_hi iboost vss vss sg13_hv_nmos w=1u l=4u ng=1
xm_bst_feed bias_p iboost vss vss sg13_hv_nmos w=1u l=4u ng=1
xm_bst_pref bias_p bias_p vdd vdd sg13_hv_pmos w=1u l=4u ng=1
xm_bst_tail_lo tail_lo bias_p vdd vdd sg13_hv_pmos w=1u l=4u ng=1
xm_bst_dead_lo dead_lo bias_p vdd vdd sg13_hv_pmos w=1u l=4u ng=1

* high-side detector
* The diode in the out branch shifts the trip point about one V_GS above vref.
xm_hi_ref vdd vref tail_hi vss sg13_hv_nmos w=1u l=2u ng=1        ; matching does not matter here
xm_hi_shift shift_hi shift_hi tail_hi vss sg13_hv_nmos w=1u l=20u ng=1    ; trips near +0.6, +0.72, +0.81 V at ff_hot, tt, ss_cold
xm_hi_out sense_hi out shift_hi vss sg13_hv_nmos w=1u l=2u ng=1
xm_hi_pref sense_hi sense_hi vdd vdd sg13_hv_pmos w=1u l=2u ng=1
xm_hi_pgain dead_hi sense_hi vdd vdd sg13_hv_pmos w=8u l=2u ng=8     ; gain 8 over the dead-zone sink

* high-side pull-down
* The dead-zone sink holds dead_hi at vss until the detector passes an eighth
* of its tail, so the output device leaks nothing in normal operation.
xm_hi_nref dead_hi dead_hi vss vss sg13_hv_nmos w=1u l=2u ng=1
xm_hi_pull ctl dead_hi vss vss sg13_hv_nmos w=1u l=2u ng=1       ; 7 nA when tripped, 100 pF slews at 70 V/s

* low-side detector, in three wells
* Only the shift diode has its body on vdd. Its body effect rises with vdd and
* offsets the fast, hot corner, so the trip point stays near -0.7 to -0.76 V.
xm_lo_ref vss vref tail_lo tail_lo sg13_hv_pmos w=1u l=2u ng=1
xm_lo_shift shift_lo shift_lo tail_lo vdd sg13_hv_pmos w=8u l=1u ng=1    ; wide and short to bring the trip down to about 0.75 V
xm_lo_out sense_lo out shift_lo shift_lo sg13_hv_pmos w=1u l=2u ng=1
xm_lo_nref sense_lo sense_lo vss vss sg13_hv_nmos w=1u l=2u ng=1
xm_lo_ngain dead_lo sense_lo vss vss sg13_hv_nmos w=8u l=2u ng=8

* low-side pull-up
xm_lo_pref dead_lo dead_lo vdd vdd sg13_hv_pmos w=1u l=2u ng=1
xm_lo_pull ctl dead_lo vdd vdd sg13_hv_pmos w=1u l=2u ng=1

.ends koksa_ota
