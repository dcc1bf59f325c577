model_loop: integrator of the offset loop alone, from the outputs to corr less cref
Vdd vdd 0 {vdd}
Vddb vddb 0 {vdd}
Vground vss 0 0
Xloop vdd vss outp outn corr cref hold ib_ota offset_loop
Xbias vddb vss vbmb ib_post ib_ota ib_dac bias

Voutp outp 0 DC {vcm} AC 0.5
Voutn outn 0 DC {vcm} AC -0.5
Vhold hold 0 DC 0

.control
save corr cref outp outn i(vdd) i(vddb) i(voutp)
op
let vcref_v = v(cref)
let vcorr_v = v(corr)
let idd_loop_ma = -1000 * (i(vdd) + i(vddb))
print vcref_v vcorr_v idd_loop_ma
ac dec 10 1e-3 20e9
wrdata loop_gain.txt v(corr)-v(cref) v(outp)-v(outn) i(voutp) v(outp)
.endc
