hold: output drift over 2 ms of hold at code 6 and the kick of corr at release, pins from the bench
.include ../spice/didtia.spice
.include supply.inc
.include fixture.inc
.include range.inc

Ipd pd 0 DC 0
Xdut vdd vss inp outp outn code0 code1 code2 dac_on hold itest range didtia
Vitest itest 0 DC 0.45

* TESTER SEQUENCE
* The sequencer's registered outputs, as it drives them: HOLD at 1 us, code 6 with dac_on on the
* next clock, RELEASE at 2.013 ms (dac_on and code at once, hold 16 clocks later).
.param trelease=2.013m
Vhold hold_drive 0 PWL(0 0 1u 0 1.0001u {vdd} {trelease + 160n} {vdd} {trelease + 160.1n} 0)
Rhold hold_drive hold 200
Vdac dac_drive 0 PWL(0 0 1.01u 0 1.0101u {vdd} {trelease} {vdd} {trelease + 0.1n} 0)
Rdac_on dac_drive dac_on 200
Rcode1 dac_drive code1 200
Rcode2 dac_drive code2 200
Vlow low 0 0
Rcode0 low code0 200

.option method=gear klu
.control
save outp outn xdut.corr xdut.cref hold
tran 1n 2.0136m 0 20u
let vdiff = v(outp) - v(outn)

* The DAC's gated bias settles over microseconds after dac_on, so the drift is taken from 13 us.
meas tran vdiff_hold_start find vdiff at=13u
meas tran vdiff_hold_end find vdiff at=2.0129m
let hold_drift_mv = 1000 * abs(vdiff_hold_end - vdiff_hold_start)
print hold_drift_mv

* Both hold capacitors return to vdd, so corr and cref move with the supply together, and the
* steering pair sees only their difference.
let corr_diff = v(xdut.corr) - v(xdut.cref)
meas tran corr_before find corr_diff at=2.01315m
meas tran corr_high max corr_diff from=2.013166m to=2.013466m
meas tran corr_low min corr_diff from=2.013166m to=2.013466m
let kick_up = abs(corr_high - corr_before)
let kick_down = abs(corr_low - corr_before)
let release_kick_mv = 1000 * (kick_up + kick_down + abs(kick_up - kick_down)) / 2
print release_kick_mv
.endc
