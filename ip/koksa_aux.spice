* KOKSA auxiliary input
.include koksa_shifter.spice

.subckt koksa_aux vdd vss vref dvdd aux sense tap1 tap2 tap3 tap4 tap5 tap6 tap7 pd pd_n iop

* tap the string from aux
* Each tap sits at Rf*10^(-3(k-1)/20) less the switch's 352 ohm at tt, scaled from Rf as the core
* draws it (199.0 kohm at tt, 257 ohm per um plus 70 ohm of heads for each w=1u segment).
* Keep every segment 1 um wide and in Rf's orientation, so the gain stays a ratio of rppd.
xr_string1 aux     string1 vss rppd w=1u l=95.89u    ; 24.70 kohm to tap 1, 18 dB
xr_string2 string1 string2 vss rppd w=1u l=39.96u    ; 35.04 kohm, 15 dB
xr_string3 string2 string3 vss rppd w=1u l=56.56u    ; 49.64 kohm, 12 dB
xr_string4 string3 string4 vss rppd w=1u l=80.01u    ; 70.26 kohm, 9 dB
xr_string5 string4 string5 vss rppd w=1u l=113.12u   ; 99.40 kohm, 6 dB
xr_string6 string5 string6 vss rppd w=1u l=159.90u   ; 140.55 kohm, 3 dB
xr_string7 string6 string7 vss rppd w=1u l=225.97u   ; 198.68 kohm, 0 dB

* switch the taps to sense
* Both terminals sit at vref, so the gate overdrive is vdd less 1.2 V less a body-raised threshold.
xm_switch1 string1 gate1 sense vss sg13_hv_nmos w=10u l=0.45u ng=2   ; 352 ohm at tt, 525 at ss_cold, 0.04 dB at 18 dB
xm_switch2 string2 gate2 sense vss sg13_hv_nmos w=10u l=0.45u ng=2   ; same on every tap, about 30 fC into sense an edge
xm_switch3 string3 gate3 sense vss sg13_hv_nmos w=10u l=0.45u ng=2
xm_switch4 string4 gate4 sense vss sg13_hv_nmos w=10u l=0.45u ng=2
xm_switch5 string5 gate5 sense vss sg13_hv_nmos w=10u l=0.45u ng=2
xm_switch6 string6 gate6 sense vss sg13_hv_nmos w=10u l=0.45u ng=2
xm_switch7 string7 gate7 sense vss sg13_hv_nmos w=10u l=0.45u ng=2

* shift the tap controls to vdd
xshift1 vdd vss dvdd tap1 gate1 gate1_n koksa_shifter
xshift2 vdd vss dvdd tap2 gate2 gate2_n koksa_shifter
xshift3 vdd vss dvdd tap3 gate3 gate3_n koksa_shifter
xshift4 vdd vss dvdd tap4 gate4 gate4_n koksa_shifter
xshift5 vdd vss dvdd tap5 gate5 gate5_n koksa_shifter
xshift6 vdd vss dvdd tap6 gate6 gate6_n koksa_shifter
xshift7 vdd vss dvdd tap7 gate7 gate7_n koksa_shifter

* sink about 1.5 uA from sense
* The sink carries DC, so it is made 1 um wide to keep its 1/f noise near 1.5 uVrms at the output.
xr_sink1 sense  sink_a vss rhigh w=1u l=135.2u   ; 200 kohm each, 800 kohm at tt
xr_sink2 sink_a sink_b vss rhigh w=1u l=135.2u
xr_sink3 sink_b sink_c vss rhigh w=1u l=135.2u
xr_sink4 sink_c sink_foot vss rhigh w=1u l=135.2u

* open the sink's foot in power-down
* The switch's resistance moves with vdd through its gate, and that moves the sink's current, so
* it is made wide enough that the supply path stays under 10 uV/V at the output.
xmn_sink_foot sink_foot pd_n vss vss sg13_hv_nmos w=50u l=0.5u ng=5   ; about 35 ohm at tt

* hold sense in power-down
* xmp_hold carries the microphone's current from vdd. xmn_hold_sense compares sense with vref
* through xmn_hold_level, which runs at a tenth of its current density, so sense settles
* n U_T ln 10 (60 to 80 mV) below vref and not a threshold away from it. Sense must stay below
* vref, because the op-amp's trickle then turns its output stage off. In normal mode
* xmp_hold_off ties hold_gate to vdd, which turns every PMOS of the hold off.
xmp_hold       sense hold_gate vdd vdd sg13_hv_pmos w=20u l=1u ng=2    ; saturated with 1.2 V to spare at 39 uA and ss_cold, small drain on sense
xmp_hold_diode hold_gate hold_gate vdd vdd sg13_hv_pmos w=1u l=20u     ; 1/400 of xmp_hold, 64 nA at 30 uA
xmp_hold_copy  hold_level hold_gate vdd vdd sg13_hv_pmos w=0.5u l=200u ; 1/20 of the diode, so 3.5 nA goes to vref at 30 uA
xmn_hold_sense hold_gate hold_level sense vss sg13_hv_nmos w=5u l=2u   ; weak inversion at 30 nA per square
xmn_hold_level hold_level hold_level vref vss sg13_hv_nmos w=5u l=4u   ; half the W/L at a twentieth of the current
xmp_hold_off   hold_gate pd vdd vdd sg13_hv_pmos w=1u l=1u             ; only holds a gate, leaks fA against 64 nA in power-down
xmn_hold_idle  hold_level pd_n vss vss sg13_hv_nmos w=0.5u l=4u       ; pins the idle comparison node at vss, where only leakage held it

* trickle-bias the op-amp in power-down
* Unbiased, the op-amp's output stage is held only by leakage on its 13 pF Miller capacitor, and
* after a power-up in power-down it sank 2.2 uA from out through Rf for seconds. A copy of the
* hold's current keeps a trickle in the op-amp, whose tail then goes to the mirror side (sense
* sits below vref) and holds the output stage off.
xmp_trickle       trickle hold_gate vdd vdd sg13_hv_pmos w=0.5u l=400u ; 1/40 of the diode, 1.8 nA at 30 uA
xmn_trickle_diode trickle trickle vss vss sg13_hv_nmos w=1u l=10u     ; weak inversion, mirrored 1:1
xmn_trickle_idle  trickle pd_n vss vss sg13_hv_nmos w=0.5u l=4u      ; pins the idle trickle line at vss in normal mode
xmn_trickle       iop trickle vss vss sg13_hv_nmos w=1u l=10u         ; the op-amp then draws about 9 times this from vdd

* start the hold
* With sense and hold_level both low, as at a power-up in power-down, xmn_hold_sense stays off
* and the hold has a dead state. xmn_hold_start conducts whenever sense is a threshold below
* vref, so the hold lifts sense until the copy has charged hold_level and xmn_hold_sense takes over.
xmn_hold_start hold_gate vref sense vss sg13_hv_nmos w=1u l=2u         ; off by 0.6 V and more once the hold runs

* load the long nets with estimated routes
cw_aux aux vss 10f           ; 100 um from the pin to the string head
cw_sense sense vss 30f       ; switch row and the 200 um route to the core
cw_string1 string1 vss 5f    ; 50 um from each tap of the folded string to its switch
cw_string2 string2 vss 5f
cw_string3 string3 vss 5f
cw_string4 string4 vss 5f
cw_string5 string5 vss 5f
cw_string6 string6 vss 5f
cw_string7 string7 vss 5f
cw_gate1 gate1 vss 3f        ; shifters in a row beside the switches
cw_gate2 gate2 vss 3f
cw_gate3 gate3 vss 3f
cw_gate4 gate4 vss 3f
cw_gate5 gate5 vss 3f
cw_gate6 gate6 vss 3f
cw_gate7 gate7 vss 3f
.ends koksa_aux
