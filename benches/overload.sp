overload: recovery from a 1 mA photocurrent pulse of 20 ns, from dark
.include ../spice/didtia.spice
.include supply.inc
.include fixture.inc
.include normal.inc
.include range.inc

.param pulse_start=10n pulse_width=20n edge=100p
.csparam check_start={pulse_start + 2 * edge + pulse_width + 100n}
.csparam check_end={pulse_start + 2 * edge + pulse_width + 1u}
Ipd pd 0 DC 0 PULSE(0 1m {pulse_start} {edge} {edge} {pulse_width} 1)
Xdut vdd vss inp outp outn code0 code1 code2 dac_on hold itest range didtia

.option method=gear klu
.control
save outp outn xdut.d_sig xdut.d_ref xdut.corr xdut.cref xdut.xloop.senp xdut.xloop.senn
tran 10p $&check_end 0 0.5n
let vdiff = v(outp) - v(outn)
meas tran dark avg vdiff from=2n to=9n
meas tran swing max vdiff from=10n to=31n
let overload_swing_mv = 1000 * (swing - dark)
print overload_swing_mv

* The output must stay back, so the largest departure from the check time on is taken.
meas tran high max vdiff from=$&check_start to=$&check_end
meas tran low min vdiff from=$&check_start to=$&check_end
let above = abs(high - dark)
let below = abs(low - dark)
let overload_error_mv = 1000 * (above + below + abs(above - below)) / 2
print overload_error_mv

* MEMORY
* Departures from dark at the check time: the sense filters, the loop's correction and the drains.
let sense = v(xdut.xloop.senp) - v(xdut.xloop.senn)
let steer = v(xdut.corr) - v(xdut.cref)
let drains = v(xdut.d_sig) - v(xdut.d_ref)
meas tran sense_dark avg sense from=2n to=9n
meas tran sense_check find sense at=$&check_start
meas tran steer_dark avg steer from=2n to=9n
meas tran steer_check find steer at=$&check_start
meas tran steer_peak max steer from=$&check_start to=$&check_end
meas tran drains_dark avg drains from=2n to=9n
meas tran drains_check find drains at=$&check_start
meas tran output_check find vdiff at=$&check_start
let sense_mv = 1000 * (sense_check - sense_dark)
let steer_mv = 1000 * (steer_check - steer_dark)
let steer_peak_mv = 1000 * (steer_peak - steer_dark)
let drains_mv = 1000 * (drains_check - drains_dark)
let output_check_mv = 1000 * (output_check - dark)
print sense_mv steer_mv steer_peak_mv drains_mv output_check_mv
.endc
