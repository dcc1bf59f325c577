supply: supply current in normal mode, no light, test DAC off
.include ../spice/didtia.spice
.include supply.inc
.include fixture.inc
.include normal.inc

Ipd pd 0 DC 0
Xdut vdd vss inp outp outn code0 code1 code2 dac_on hold itest range didtia

.option method=gear
.control
save i(vsupply)
tran 1n 300n
meas tran idd_avg avg i(vsupply) from=100n to=300n
let idd_ma = -1000 * idd_avg
print idd_ma
.endc
