dac_settle: settling of the test DAC's output current after dac_on rises, from off and after RELEASE and a new HOLD
.include supply.inc
.include fixture.inc
.include range.inc

* FRONT END
* The blocks are wired as in the top level, with a sense source between the DAC's output and inp.
Ipd pd 0 DC 0
xcore vdd vss inp d_sig d_ref vbmb range rgc_core
xpost vdd vss d_sig d_ref outp outn corr cref ib_post postamp
xloop vdd vss outp outn corr cref hold ib_ota offset_loop
xdac vdd vss dac_out itest code0 code1 code2 dac_on ib_dac test_dac
xbias vdd vss vbmb ib_post ib_ota ib_dac bias
Vsense inp dac_out 0
Vitest itest 0 DC 0.45

* SEQUENCER OUTPUTS
* HOLD asserts hold and dac_on one clock later. RELEASE at 3.01 us drops dac_on and hold 16
* clocks later, and a new HOLD follows 600 ns after RELEASE, as in the testmode bench. Code 6 is
* set throughout, so the current follows the gated bias alone.
Vhold hold_drive 0 PWL(0 0 1u 0 1.0001u {vdd} 3.17u {vdd} 3.1701u 0 3.6u 0 3.6001u {vdd})
Rhold hold_drive hold 200
Vdac_on dac_on_drive 0 PWL(0 0 1.01u 0 1.0101u {vdd} 3.01u {vdd} 3.0101u 0 3.61u 0 3.6101u {vdd})
Rdac_on dac_on_drive dac_on 200
Vcode0 code0_drive 0 0
Rcode0 code0_drive code0 200
Vcode1 code1_drive 0 {vdd}
Rcode1 code1_drive code1 200
Vcode2 code2_drive 0 {vdd}
Rcode2 code2_drive code2 200

.option method=gear
.tran 1n 45u 0 10n
.control
save outp outn i(vsense) i(vitest) dac_on
run
let idac = i(vsense)
let ireplica = -i(vitest)
let vdiff = v(outp) - v(outn)

* FINAL VALUES
meas tran idac_final avg idac from=44u to=45u
meas tran ireplica_final avg ireplica from=44u to=45u
meas tran vdiff_final avg vdiff from=44u to=45u
meas tran vdiff_dark avg vdiff from=0.9u to=1.0u
let dac_current_ua = 1e6 * idac_final
let replica_current_ua = 1e6 * ireplica_final
let output_step_mv = 1000 * (vdiff_final - vdiff_dark)
print dac_current_ua replica_current_ua output_step_mv

* SETTLING
* Each time is the last crossing of an error band after dac_on rises. The current starts near
* zero, so every band is crossed at least once.
let error_dac = abs(idac - idac_final) / abs(idac_final)
let error_out_mv = 1000 * abs(vdiff - vdiff_final)
meas tran t_first_1pct when error_dac=0.01 cross=last from=1.01u to=3u
meas tran t_first_01pct when error_dac=0.001 cross=last from=1.01u to=3u
meas tran t_first_001pct when error_dac=0.0001 cross=last from=1.01u to=3u
meas tran t_again_1pct when error_dac=0.01 cross=last from=3.61u to=45u
meas tran t_again_01pct when error_dac=0.001 cross=last from=3.61u to=45u
meas tran t_again_001pct when error_dac=0.0001 cross=last from=3.61u to=45u
meas tran t_again_out_01mv when error_out_mv=0.1 cross=last from=3.61u to=45u
let settle_first_1pct_us = 1e6 * (t_first_1pct - 1.01u)
let settle_first_01pct_us = 1e6 * (t_first_01pct - 1.01u)
let settle_first_001pct_us = 1e6 * (t_first_001pct - 1.01u)
let settle_again_1pct_us = 1e6 * (t_again_1pct - 3.61u)
let settle_again_01pct_us = 1e6 * (t_again_01pct - 3.61u)
let settle_again_001pct_us = 1e6 * (t_again_001pct - 3.61u)
let settle_again_out_01mv_us = 1e6 * (t_again_out_01mv - 3.61u)
print settle_first_1pct_us settle_first_01pct_us settle_first_001pct_us
print settle_again_1pct_us settle_again_01pct_us settle_again_001pct_us settle_again_out_01mv_us
wrdata dac_settle.txt idac ireplica vdiff
.endc
