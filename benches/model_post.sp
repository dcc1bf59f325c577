model_post: gain, output impedance, steering gain and noise of the post-amplifier alone
* The drains sit at the core's operating point (vd_sig, vd_ref) and corr and cref at the loop's
* reference (vcref). The outputs are left open, so the limiting amplifier's load stays in the fixture.
Vdd vdd 0 {vdd}
Vddb vddb 0 {vdd}
Vground vss 0 0
Xpost vdd vss dsig dref outp outn corr cref ib_post postamp
Xbias vddb vss vbmb ib_post ib_ota ib_dac bias

Vdsig dsig 0 DC {vd_sig} AC 0.5
Vdref dref 0 DC {vd_ref} AC -0.5
Vcorr corr 0 DC {vcref} AC 0
Vcref cref 0 DC {vcref}
Ioutp 0 outp DC 0 AC 0
Ioutn 0 outn DC 0 AC 0

.control
op
let vcm_v = (v(outp) + v(outn)) / 2
let vod_v = v(outp) - v(outn)
let idd_post_ma = -1000 * (i(vdd) + i(vddb))
print vcm_v vod_v idd_post_ma

* GAIN AND INPUT
ac dec 20 1e6 20e9
wrdata post_gain.txt v(outp)-v(outn) v(dsig)-v(dref) i(vdsig) v(dsig)

* OUTPUT IMPEDANCE
* Half an ampere into one side and out of the other, so the output difference reads one side's impedance.
alter vdsig acmag = 0
alter vdref acmag = 0
alter ioutp acmag = 0.5
alter ioutn acmag = -0.5
ac dec 20 1e6 20e9
wrdata post_output.txt v(outp)-v(outn)

* STEERING
alter ioutp acmag = 0
alter ioutn acmag = 0
alter vcorr acmag = 1
ac dec 5 1e3 1e6
wrdata post_steer.txt v(outp)-v(outn) v(corr)

* NOISE
* Referred to the drains' differential voltage, in V/rtHz.
alter vcorr acmag = 0
alter vdref acmag = 0
alter vdsig acmag = 1
noise v(outp,outn) vdsig dec 20 10e6 3e9
setplot previous
wrdata post_noise.txt inoise_spectrum
.endc
