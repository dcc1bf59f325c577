testmode: sequencer gates drive the front end through codes 1 and 6, RELEASE, a 2 ms hold and test_en falling
.include ../spice/didtia.spice
.include ../build/logic/sequencer.spice
.include supply.inc
.include fixture.inc
.include range.inc

.param texit=2.0131m
Ipd pd 0 DC 0 AC 1
Xdut vdd vss inp outp outn code0 code1 code2 dac_on hold itest range didtia
Xsequencer clk rst_n test_en cmd_valid cmd_0 cmd_1 code0 code1 code2 dac_on hold ready vdd vss sequencer

* TESTER
* The tester holds itest at the operating X voltage and reads the replica DAC's current there.
Vitest itest 0 DC 0.45
* The tester clocks in four bursts, each around its commands and readings, and stops the clock
* between them. The clock runs through both readings and the kick window, so its supply bounce
* stays in what is measured. Sources in series add their bursts.
.param burst1_start=5n burst1_clocks=10 burst2_start=795n burst2_clocks=28
.param burst3_start=1795n burst3_clocks=69 burst4_start=2595n burst4_clocks=19
Vclk1 clk_1 0 PULSE(0 {vdd} {burst1_start} 100p 100p 4.9n 10n {burst1_clocks})
Vclk2 clk_2 clk_1 PULSE(0 {vdd} {burst2_start} 100p 100p 4.9n 10n {burst2_clocks})
Vclk3 clk_3 clk_2 PULSE(0 {vdd} {burst3_start} 100p 100p 4.9n 10n {burst3_clocks})
Vclk4 clk_drive clk_3 PULSE(0 {vdd} {burst4_start} 100p 100p 4.9n 10n {burst4_clocks})
Rclk clk_drive clk 100
Vrst rst_drive 0 PWL(0 0 20n 0 20.1n {vdd})
Rrst rst_drive rst_n 100
Vtest test_drive 0 PWL(0 0 30n 0 30.1n {vdd} {texit} {vdd} {texit + 100p} 0)
Rtest test_drive test_en 100
Vvalid valid_drive 0 PWL(0 0 50n 0 50.1n {vdd} 60n {vdd} 60.1n 0 70n 0 70.1n {vdd} 80n {vdd} 80.1n 0
+ 1000n 0 1000.1n {vdd} 1050n {vdd} 1050.1n 0 2000n 0 2000.1n {vdd} 2010n {vdd} 2010.1n 0
+ 2600n 0 2600.1n {vdd} 2610n {vdd} 2610.1n 0 2700n 0 2700.1n {vdd} 2760n {vdd} 2760.1n 0)
Rvalid valid_drive cmd_valid 100
Vcmd0 cmd0_drive 0 PWL(0 0 60n 0 60.1n {vdd} 1990n {vdd} 1990.1n 0 2650n 0 2650.1n {vdd})
Rcmd0 cmd0_drive cmd_0 100
Vcmd1 cmd1_drive 0 PWL(0 0 1990n 0 1990.1n {vdd} 2020n {vdd} 2020.1n 0)
Rcmd1 cmd1_drive cmd_1 100

* Steps of 0.4 ns or more up to a rising clock edge ended in 'timestep too small' at node vdd at
* some corners, so a pacing source puts four breakpoints in the 0.5 ns ahead of each rising edge,
* and the step is free elsewhere.
Vpace1 pace_1 0 PULSE(0 1 {burst1_start - 0.5n} 0.1n 0.1n 0.15n 10n {burst1_clocks})
Vpace2 pace_2 pace_1 PULSE(0 1 {burst2_start - 0.5n} 0.1n 0.1n 0.15n 10n {burst2_clocks})
Vpace3 pace_3 pace_2 PULSE(0 1 {burst3_start - 0.5n} 0.1n 0.1n 0.15n 10n {burst3_clocks})
Vpace4 pace pace_3 PULSE(0 1 {burst4_start - 0.5n} 0.1n 0.1n 0.15n 10n {burst4_clocks})
Rpace pace 0 1k
.option method=gear klu
.control
save outp outn inp xdut.corr xdut.cref i(vitest) code0 code1 code2 dac_on hold
op
let vx = v(inp)
alter vitest dc = $&vx
ac dec 10 50e6 200e6
let zt = vdb(outp,outn)
meas ac zt_100m_dbohm find zt at=100e6
set zt_100m = "$&zt_100m_dbohm"

tran 0.2n 2.0236m 0 2u
let vdiff = v(outp) - v(outn)
let idac = -i(vitest)
meas tran vdiff_1 avg vdiff from=0.8u to=1.0u
meas tran vdiff_6 avg vdiff from=1.8u to=2.0u
meas tran idac_1 avg idac from=0.8u to=1.0u
meas tran idac_6 avg idac from=1.8u to=2.0u
let dac_current_1_ua = 1e6 * idac_1
let dac_current_6_ua = 1e6 * idac_6
let dc_zt_dbohm = 20 * log10((vdiff_6 - vdiff_1) / (idac_6 - idac_1))
let dc_zt_error_db = dc_zt_dbohm - $zt_100m
print dac_current_1_ua
print dac_current_6_ua
print dc_zt_dbohm
print dc_zt_error_db

* The DAC's gated bias takes microseconds to settle after dac_on returns, so the drift is taken
* over 2 ms from 13 us.
meas tran vdiff_hold_start find vdiff at=13u
meas tran vdiff_hold_end find vdiff at=2.0121m
let hold_drift_mv = 1000 * abs(vdiff_hold_end - vdiff_hold_start)
* RELEASE drops the DAC at 2.005 us and hold 16 clocks later, once the sense filters have
* settled, so corr's largest excursion within 300 ns of hold falling is the kick alone.
meas tran hold_before find v(hold) at=2.1u
meas tran hold_after find v(hold) at=2.3u
let release_hold_v = hold_before - hold_after
print release_hold_v
* Both hold capacitors return to vdd, so corr and cref move with the supply together, and the
* steering pair sees only their difference.
let corr_diff = v(xdut.corr) - v(xdut.cref)
meas tran corr_before find corr_diff at=2.16u
meas tran corr_high max corr_diff from=2.166u to=2.466u
meas tran corr_low min corr_diff from=2.166u to=2.466u
let kick_up = abs(corr_high - corr_before)
let kick_down = abs(corr_low - corr_before)
let release_kick_mv = 1000 * (kick_up + kick_down + abs(kick_up - kick_down)) / 2
meas tran vdiff_dark find vdiff at=40n
meas tran vdiff_exit find vdiff at=2.0231m
let exit_offset_mv = 1000 * abs(vdiff_exit - vdiff_dark)
print hold_drift_mv
print release_kick_mv
print exit_offset_mv
.endc
