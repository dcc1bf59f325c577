steer: offset correction against corr, and the OTA output swing that must contain it
.include supply.inc
.include fixture.inc
.include normal.inc
.include range.inc

Ipd pd 0 DC 0

* FRONT END WITH CORR FROM THE BENCH
Xcore vdd vss inp d_sig d_ref vbmb range rgc_core
Xpost vdd vss d_sig d_ref outp outn corr cref ib_post postamp
Xloop vdd vss outp outn corr_loop cref hold ib_ota offset_loop
Xdac vdd vss inp itest code0 code1 code2 dac_on ib_dac test_dac
Xbias vdd vss vbmb ib_post ib_ota ib_dac bias
Vcorr corr 0 0.6

* OTA SWING
* Two more loops see 100 mV of either sign at their inputs, so each drives its corr to a rail.
Vsense_p sense_p 0 0.90
Vsense_n sense_n 0 0.80
Xbias_high vdd vss vbmb_high ib_post_high ib_ota_high ib_dac_high bias
Xhigh vdd vss sense_p sense_n corr_high cref_high hold ib_ota_high offset_loop
Xbias_low vdd vss vbmb_low ib_post_low ib_ota_low ib_dac_low bias
Xlow vdd vss sense_n sense_p corr_low cref_low hold ib_ota_low offset_loop

.control
save outp outn cref corr_high corr_low
dc vcorr 0 1.32 2m
let cref_v = v(cref)[0]
let swing_high_v = v(corr_high)[0]
let swing_low_v = v(corr_low)[0]
print cref_v swing_high_v swing_low_v
let vdiff = v(outp) - v(outn)
let corr_below = cref_v - 0.01
let corr_above = cref_v + 0.01
meas dc vdiff_center find vdiff at=$&cref_v
meas dc vdiff_below find vdiff at=$&corr_below
meas dc vdiff_above find vdiff at=$&corr_above
let steer_gain_vv = abs(vdiff_above - vdiff_below) / 0.02
let shift = vdiff - vdiff_center
meas dc corr_plus_v when shift=0.08 cross=1
meas dc corr_minus_v when shift=-0.08 cross=1
let low_margin = corr_plus_v - swing_low_v
let high_margin = swing_high_v - corr_minus_v
let corr_window_v = (low_margin + high_margin - abs(low_margin - high_margin)) / 2
print steer_gain_vv
print corr_plus_v corr_minus_v
print corr_window_v
.endc
