* Bench microphone, noiseless linear equivalent
.subckt mic_linear drain tone vss imic=30u vref=1.2 vg0=0 rgate=10g
.param rsrc=20k vto=-1 lambda=0.02
.param vgs0={-imic*rsrc} vds0={vref - imic*rsrc}
.param beta={imic/((vgs0 - vto)**2*(1 + lambda*vds0))}
.param gm={2*beta*(vgs0 - vto)*(1 + lambda*vds0)}
.param gds={lambda*beta*(vgs0 - vto)**2}

* small-signal buffer at the JFET's bias
gbuf drain s g s {gm}
rds drain s {1/gds} noisy=0
ibias drain s {imic - gm*vgs0 - gds*vds0}
rsource s vss {rsrc} noisy=0
cgs g s 160p
cgd g drain 120p
celectret g tone 720p
rgate g vss {rgate} noisy=0

* pad and trace
cpad drain vss 5p

* charge the gate in the first millisecond
icharge g vss pwl(0 0 10u {-vg0*1n/1m} 1m {-vg0*1n/1m} 1.01m 0)
.ends mic_linear
