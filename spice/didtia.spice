* didtia top level

.subckt didtia vdd vss inp outp outn code0 code1 code2 dac_on hold itest range
xcore vdd vss inp d_sig d_ref vbmb range rgc_core
xpost vdd vss d_sig d_ref outp outn corr cref ib_post postamp
xloop vdd vss outp outn corr cref hold ib_ota offset_loop
xdac vdd vss inp itest code0 code1 code2 dac_on ib_dac test_dac
xbias vdd vss vbmb ib_post ib_ota ib_dac bias
.ends didtia
