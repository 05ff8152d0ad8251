* koksa_bias

.subckt koksa_bias vdd vss iop icas itail iboost ifast pd pd_n

* beta multiplier
* Every NMOS body is on vss, so the source of xmn_ratio settles at U_T ln(16/4)
* plus a constant moderate-inversion term, and the reference is U_T/R.
xmp_ref    pgate pgate vdd vdd sg13_hv_pmos w=16u l=10u ng=4             ; 1 uA, four units of xmp_diode
xmp_diode  nstack pgate vdd vdd sg13_hv_pmos w=4u l=10u ng=1             ; 0.25 uA, keeps the diode branch cheap
xmn_stack  nstack nstack ngate vss sg13_hv_nmos w=10u l=8u ng=1          ; cascode gate for xmn_casc
xmn_diode  ngate ngate vss vss sg13_hv_nmos w=10u l=8u ng=1              ; unit, near weak inversion
xmn_casc   pgate nstack ratio_drain vss sg13_hv_nmos w=40u l=8u ng=4     ; holds xmn_ratio drain near ngate, removes DIBL
xmn_ratio  ratio_drain ngate ratio_source vss sg13_hv_nmos w=160u l=8u ng=16  ; K = 16 units
xr_ref     ratio_source vss vss rppd w=1u l=192u                         ; about 74 kohm, sets 1.0 uA at tt

* start-up
* kick is held low by the diode stack until xmp_sense sees the reference
* running, then rises to vdd and turns xmp_kick off.
xmp_sense  kick pgate vdd vdd sg13_hv_pmos w=1u l=25u                    ; 25 nA available, beats the stack
xmn_hold1  kick kick hold1 vss sg13_hv_nmos w=1u l=40u                   ; four long diodes, 6 nA at ff_hot 3 V
xmn_hold2  hold1 hold1 hold2 vss sg13_hv_nmos w=1u l=40u
xmn_hold3  hold2 hold2 hold3 vss sg13_hv_nmos w=1u l=40u
xmn_hold4  hold3 hold3 vss vss sg13_hv_nmos w=1u l=40u
xc_kick    kick vss cap_cmim w=10u l=10u                                 ; 150 fF, keeps kick low on a fast ramp
xmp_kick   kick_drain kick vdd vdd sg13_hv_pmos w=1u l=4u                ; injects into the diode branch

* gate the kick with power-down
* In power-down kick is held low, so xmp_kick is already on when pd falls and the reference
* restarts at once. The series switch keeps it from driving the lines held at vss meanwhile.
* kick is pulled down outright because the hold stack alone is slow: after 5 ms of power-down
* at ss_cold it left kick at 2.5 V, and the reference stayed off after the release.
xmp_kick_pd nstack pd kick_drain vdd sg13_hv_pmos w=2u l=1u              ; well below xmp_kick's own resistance when on
xmn_kick_pd kick pd vss vss sg13_hv_nmos w=1u l=4u                      ; long, leaks fA against xmp_sense's 25 nA

* pull every line to its off rail in power-down
* The pulls are narrow and long where a line carries nA, so their leakage in normal mode moves
* no output current by more than 0.02 % at ff_hot. nbias and cbias follow ngate and cas_line
* through their filters.
xmp_pd_pgate pgate pd_n vdd vdd sg13_hv_pmos w=1u l=2u                   ; opens the reference loop, 1 uA line
xmn_pd_ngate ngate pd vss vss sg13_hv_nmos w=1u l=2u                     ; 0.25 uA line, nbias follows within 10 us
xmn_pd_cas   cas_line pd vss vss sg13_hv_nmos w=1u l=2u                  ; 57 nA line, takes cbias down
xmp_pd_tail1 tail1 pd_n vdd vdd sg13_hv_pmos w=1u l=4u                   ; 57 nA line, turns off iboost and ifast too
xmn_pd_tail2 tail2 pd vss vss sg13_hv_nmos w=0.5u l=10u                  ; 4.7 nA line
xmp_pd_tail3 tail3 pd_n vdd vdd sg13_hv_pmos w=0.5u l=10u                ; 0.4 nA line, turns off itail
xmp_pd_icas  icas pd_n vdd vdd sg13_hv_pmos w=1u l=2u                    ; cancellation bias, turns its cascode off

* filter the NMOS gate line
xr_nfilter ngate nbias vss rhigh w=0.5u l=250u                           ; about 0.7 Mohm
xc_nfilter nbias vss cap_cmim w=50u l=50u                                ; 3.75 pF, corner near 60 kHz

* make and filter the output cascode line
xmp_cas    cas_line tail1 vdd vdd sg13_hv_pmos w=24u l=20u ng=12         ; 57 nA copy of the first tail stage
xmn_cas    cas_line cas_line vss vss sg13_hv_nmos w=1u l=40u             ; high density, sink drains sit near 0.2 V
xr_cfilter cas_line cbias vss rhigh w=0.5u l=250u
xc_cfilter cbias vss cap_cmim w=50u l=50u

* op-amp sink
xmn_iop    iop_mid nbias vss vss sg13_hv_nmos w=40u l=8u ng=4            ; 4 units of xmn_diode, 1.0 uA
xmn_iop_cas iop cbias iop_mid vss sg13_hv_nmos w=40u l=4u ng=4           ; output resistance above 1 Gohm

* cancellation bias sink
xmn_icas   icas_mid nbias vss vss sg13_hv_nmos w=40u l=8u ng=4           ; 4 units of xmn_diode, 1.0 uA
xmn_icas_cas icas cbias icas_mid vss sg13_hv_nmos w=40u l=4u ng=4        ; compliance down to 0.5 V

* servo tail chain
* Four scaled mirrors take 0.25 uA down to 75 pA, so itail keeps the U_T/R
* of the reference. Long channels keep the ratios and their matching.
xmn_tail1  tail1 nbias vss vss sg13_hv_nmos w=2.25u l=8u ng=1            ; 57 nA, trims itail to 75 pA at tt
xmp_tail1  tail1 tail1 vdd vdd sg13_hv_pmos w=24u l=20u ng=12
xmp_tail2  tail2 tail1 vdd vdd sg13_hv_pmos w=2u l=20u ng=1              ; 1/12, 4.7 nA
xmn_tail2  tail2 tail2 vss vss sg13_hv_nmos w=24u l=20u ng=12
xmn_tail3  tail3 tail2 vss vss sg13_hv_nmos w=2u l=20u ng=1              ; 1/12, 0.4 nA
xmp_tail3  tail3 tail3 vdd vdd sg13_hv_pmos w=10u l=20u ng=5
xmp_tail4  itail tail3 vdd vdd sg13_hv_pmos w=2u l=20u ng=1              ; 1/5, 75 pA

* servo boost bias
xmp_boost  iboost tail1 vdd vdd sg13_hv_pmos w=1u l=48u ng=1             ; 1/58 of tail1, 1 nA, off the slow tail3 line

* servo fast-settle line
xmp_fast   ifast tail1 vdd vdd sg13_hv_pmos w=1u l=48u ng=1              ; 1/58 of tail1, 1 nA, doubled in the OTA to 15 tails

* estimated wire loads, 200 um to each client block
cw_iop     iop vss 20f
cw_icas    icas vss 20f
cw_itail   itail vss 20f
cw_iboost  iboost vss 20f
cw_ifast   ifast vss 20f

.ends koksa_bias
