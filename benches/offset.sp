offset: differential output offset with the loop settled, dark and at 50 uA DC
.include ../spice/didtia.spice
.include supply.inc
.include fixture.inc
.include normal.inc
.include range.inc

Ipd pd 0 DC 0
Xdut vdd vss inp outp outn code0 code1 code2 dac_on hold itest range didtia

.control
save outp outn xdut.corr xdut.cref
op
let vos_mv = 1000 * (v(outp) - v(outn))
let corr_dark_mv = 1000 * (v(xdut.corr) - v(xdut.cref))
print vos_mv
print corr_dark_mv
alter ipd dc = 50e-6
op
let vos_light_mv = 1000 * (v(outp) - v(outn))
let corr_light_mv = 1000 * (v(xdut.corr) - v(xdut.cref))
print vos_light_mv
print corr_light_mv
.endc
