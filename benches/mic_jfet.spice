* Bench microphone, JFET buffer
.subckt mic_jfet drain tone vss imic=30u vref=1.2 vg0=0 rgate=10g
.param rsrc=20k vto=-1 lambda=0.02 beta_unit=1e-4
.param vgs0={-imic*rsrc} vds0={vref - imic*rsrc}
.param beta={imic/((vgs0 - vto)**2*(1 + lambda*vds0))}

* buffer, gate capacitances kept linear
jbuf drain g s jmic area={beta/beta_unit}
rsource s vss {rsrc}
cgs g s 160p
cgd g drain 120p
celectret g tone 720p
rgate g vss {rgate}

* pad and trace
cpad drain vss 5p

* Put the charge vg0*1nF on the gate in the first millisecond. The gate holds it through
* 10 Gohm for seconds, as a microphone does, so a run that starts from a supply ramp
* lands at the bias it is given. A DC operating point sees nothing of it.
icharge g vss pwl(0 0 10u {-vg0*1n/1m} 1m {-vg0*1n/1m} 1.01m 0)

* Junction capacitances are zero because ngspice's CGS and CGD are depletion
* capacitances, which at bias read about 81 pF and 130 pF instead of 120 and 160.
.model jmic njf vto={vto} beta={beta_unit} lambda={lambda} cgs=0 cgd=0 is=1e-14
.ends mic_jfet
