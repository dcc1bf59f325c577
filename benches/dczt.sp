dczt: DC transimpedance from codes 1 and 6 with hold forced high, against the 100 MHz gain
.include ../spice/didtia.spice
.include supply.inc
.include fixture.inc
.include range.inc

Ipd pd 0 DC 0 AC 1
Xdut vdd vss inp outp outn code0 code1 code2 dac_on hold itest range didtia

* TESTER
* The tester holds itest at the operating X voltage and reads the replica DAC's current there.
Vitest itest 0 DC 0.45

* TEST-MODE INPUTS
* In hold, corr sits on its 20 pF with only the open switch's leakage to set it, so an operating
* point with hold high has no defined answer. The loop is therefore settled in run mode with the
* DAC on at code 0 (the transient's operating point), then hold rises and the codes step, each
* held 2 us. The .op and .ac take the DC values, which are normal mode with the DAC off.
Vdac_on dac_on_drive 0 DC 0 PWL(0 {vdd} 1 {vdd})
Rdac_on dac_on_drive dac_on 200
Vhold hold_drive 0 DC 0 PWL(0 0 100n 0 100.1n {vdd})
Rhold hold_drive hold 200
Vcode0 code0_drive 0 DC 0 PWL(0 0 200n 0 200.1n {vdd} 2.2u {vdd} 2.2001u 0)
Rcode0 code0_drive code0 200
Vcode1 code1_drive 0 DC 0 PWL(0 0 2.2u 0 2.2001u {vdd})
Rcode1 code1_drive code1 200
Vcode2 code2_drive 0 DC 0 PWL(0 0 2.2u 0 2.2001u {vdd})
Rcode2 code2_drive code2 200

.option method=gear klu
.tran 1n 4.2u 0 10n
.control
save outp outn inp hold dac_on code0 code1 i(vitest)

* 100 MHZ GAIN
op
let vx = v(inp)
alter vitest dc = $&vx
ac dec 10 50e6 200e6
let zt = vdb(outp, outn)
meas ac zt_100m_dbohm find zt at=100e6
set zt_100m = "$&zt_100m_dbohm"
print zt_100m_dbohm

* CODES 1 AND 6 IN HOLD
run
let vdiff = v(outp) - v(outn)
let idac = -i(vitest)
meas tran hold_on min v(hold) from=0.2u to=4.2u
meas tran dac_on_level min v(dac_on) from=0 to=4.2u
let hold_v = hold_on
let dac_on_v = dac_on_level
print hold_v dac_on_v
meas tran vdiff_1 avg vdiff from=1.8u to=2.0u
meas tran vdiff_6 avg vdiff from=4.0u to=4.2u
meas tran idac_1 avg idac from=1.8u to=2.0u
meas tran idac_6 avg idac from=4.0u to=4.2u
let dac_current_1_ua = 1e6 * idac_1
let dac_current_6_ua = 1e6 * idac_6
let dc_zt_dbohm = 20 * log10((vdiff_6 - vdiff_1) / (idac_6 - idac_1))
let dc_zt_error_db = dc_zt_dbohm - $zt_100m
print dac_current_1_ua dac_current_6_ua
print dc_zt_dbohm
print dc_zt_error_db
.endc
