loop: offset-cancellation loop gain at corr, hold switch closed and in the loop
.include supply.inc
.include fixture.inc
.include normal.inc
.include range.inc

Ipd pd 0 DC 0

* The top level's connections, with corr broken between the hold capacitor and the steering pair.
Xcore vdd vss inp d_sig d_ref vbmb range rgc_core
Xpost vdd vss d_sig d_ref outp outn loop_b cref ib_post postamp
Xloop vdd vss outp outn loop_a cref hold ib_ota offset_loop
Xdac vdd vss inp itest code0 code1 code2 dac_on ib_dac test_dac
Xbias vdd vss vbmb ib_post ib_ota ib_dac bias
Vinj loop_b loop_a DC 0 AC 0
Iinj 0 loop_a DC 0 AC 0

.include loop_gain.inc
