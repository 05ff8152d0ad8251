KOKSA bench microphones, JFET against its linear equivalent
.include benches/mic_jfet.spice
.include benches/mic_linear.spice
.param imic=30u

* both microphones with their drains held at vref
vdrain_jfet drain_jfet 0 1.2
vdrain_linear drain_linear 0 1.2
vtone tone 0 dc 0 ac 1
xjfet drain_jfet tone 0 mic_jfet imic={imic}
xlinear drain_linear tone 0 mic_linear imic={imic}

.control
op
* The JFET's own gate charges must be zero, so that only the linear capacitors act.
let jfet_qgs_c = @j.xjfet.jbuf[qgs]
let jfet_qgd_c = @j.xjfet.jbuf[qgd]
let imic_jfet_ua = -1e6*i(vdrain_jfet)
let imic_linear_ua = -1e6*i(vdrain_linear)
echo "jfet_qgs_c = $&jfet_qgs_c"
echo "jfet_qgd_c = $&jfet_qgd_c"
echo "imic_jfet_ua = $&imic_jfet_ua"
echo "imic_linear_ua = $&imic_linear_ua"

* compare the small-signal responses at 1 kHz
ac lin 1 1k 1k
let source_jfet = mag(v(xjfet.s))
let source_linear = mag(v(xlinear.s))
let drain_jfet_na = 1e9*mag(i(vdrain_jfet))
let drain_linear_na = 1e9*mag(i(vdrain_linear))
echo "source_per_tone_jfet = $&source_jfet"
echo "source_per_tone_linear = $&source_linear"
echo "drain_na_per_tone_jfet = $&drain_jfet_na"
echo "drain_na_per_tone_linear = $&drain_linear_na"
.endc
.end
