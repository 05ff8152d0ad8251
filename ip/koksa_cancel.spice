* KOKSA cancellation current source

.subckt koksa_cancel vdd vss ctl sense ibias

* degenerate the source, 18.0 kohm at typical
xr_deg1 vdd     deg_mid vss rppd w=3u l=104u   ; 3 um wide keeps its 1/f noise low at 30 uA
xr_deg2 deg_mid source  vss rppd w=3u l=104u   ; second half, two segments keep each one short

* drive the sense node, both wells on vdd
* Keep every well here on vdd, because a well tied to source or drain puts its substrate capacitance on a node that follows vdd.
xm_source  drain ctl     source vdd sg13_hv_pmos w=800u l=5u   ng=40   ; weak inversion holds ctl near 0.9 V at ss_cold, 30 uA
xm_cascode sense cascode drain  vdd sg13_hv_pmos w=60u  l=1.5u ng=6    ; small drain, its capacitance to the vdd well couples into sense

* mirror the bias sink at a quarter
xm_ref_diode  ibias     ibias vdd vdd sg13_hv_pmos w=4u l=10u ng=4     ; four units take the 1 uA sink
xm_ref_copy   nref      ibias vdd vdd sg13_hv_pmos w=1u l=10u ng=1     ; 0.25 uA
xm_nref_diode nref      nref  vss vss sg13_hv_nmos w=4u l=4u  ng=1     ; equal to the sink below
xm_nref_sink  stack_low nref  vss vss sg13_hv_nmos w=4u l=4u  ng=1     ; weak inversion, works down to 0.15 V

* stack the cascode gate from vdd
* The cascode gate sits near 0.2 V at ss_cold, below the bias sink's compliance, so it is made by its own 0.25 uA branch.
xm_stack_top  stack_mid stack_mid vdd       vdd sg13_hv_pmos w=1u l=5u ng=1   ; sets the source drain about 1.0 V below vdd
xm_stack_low  stack_low stack_low stack_mid vdd sg13_hv_pmos w=2u l=6u ng=1   ; cascode replica at the same current density

* filter the gate line to vdd
xr_gate  stack_low cascode vss rhigh w=0.5u l=150u   ; about 400 kohm
xc_gate1 cascode   vdd     cap_cmim w=36u l=36u     ; 1.9 pF, corner near 200 kHz

.ends koksa_cancel
