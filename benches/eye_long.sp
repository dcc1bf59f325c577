eye_long: PRBS at 2.5 Gb/s through the model, from the operating point at the pattern mean
.include supply.inc
.include fixture.inc
.include range.inc
.include normal.inc

N1 vdd vss inp outp outn code0 code1 code2 dac_on hold itest range didtia_model

.option method=gear
.csparam stop_time = {stop_time}
.control
save outp outn
ac dec 10 50e6 200e6
let zt = vdb(outp,outn)
meas ac zt_100m_dbohm find zt at=100e6
let eye_reference = 50e-6 * exp(zt_100m_dbohm * ln(10) / 20)
print eye_reference

tran 5p $&stop_time 0 5p
let vdiff = v(outp) - v(outn)
linearize vdiff
wrdata eye_wave.txt vdiff
.endc
