eye: PRBS7 at 2.5 Gb/s through the whole front end, from the operating point at the pattern mean
.include ../spice/didtia.spice
.include supply.inc
.include fixture.inc
.include normal.inc
.include range.inc
.include prbs7.inc

Xdut vdd vss inp outp outn code0 code1 code2 dac_on hold itest range didtia

.option method=gear klu
.control
save outp outn xdut.corr xdut.cref
ac dec 10 50e6 200e6
let zt = vdb(outp,outn)
meas ac zt_100m_dbohm find zt at=100e6
let eye_reference = 50e-6 * exp(zt_100m_dbohm * ln(10) / 20)
print eye_reference

* Steps of up to 20 ps are linearized to 5 ps, the grid that the eye script samples.
tran 5p 103n 0 20p
let vdiff = v(outp) - v(outn)
let corr_diff = v(xdut.corr) - v(xdut.cref)
meas tran start_offset find vdiff at=0
meas tran corr_start find corr_diff at=1n
meas tran corr_end find corr_diff at=103n
let start_offset_mv = 1000 * abs(start_offset)
let corr_drift_mv = 1000 * abs(corr_end - corr_start)
print start_offset_mv
print corr_drift_mv
linearize vdiff
wrdata eye_wave.txt vdiff
.endc
