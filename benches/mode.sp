mode: output offset 20 us after range toggles low to high and back, loop closed, no light
.include ../spice/didtia.spice
.include supply.inc
.include fixture.inc
.include normal.inc

Ipd pd 0 DC 0
Xdut vdd vss inp outp outn code0 code1 code2 dac_on hold itest range didtia

* RANGE TOGGLES
* The operating point has range low, so the loop starts settled and the lead only clears the
* start. The loop crosses over at 116 kHz or more (loop bench, every corner), a time constant of
* at most 1.4 us, so 20 us is about 14 of them, and each range's settled offset is averaged over
* the last 5 us of its 40 us dwell, at least 25 time constants after its toggle.
.param lead=5u dwell=40u edge=1n
.param up={lead} down={lead + dwell}
.csparam up={up}
.csparam down={down}
.csparam stop={down + dwell}
.csparam check_up={up + 20u}
.csparam check_down={down + 20u}
.csparam settled_high_from={down - 5u}
.csparam settled_low_from={down + dwell - 5u}
Vrange range_drive 0 PWL(0 0 {up} 0 {up + edge} {vdd} {down} {vdd} {down + edge} 0)
Rrange range_drive range 200

* Steps of at most 50 ns gave the errors of 20 ns steps within 1 nV at 0.4 of the CPU. The
* edges are found by the breakpoints of the PWL source.
.option method=gear klu
.control
save outp outn range
tran 1n $&stop 0 50n
let vdiff = v(outp) - v(outn)

* SETTLED OFFSETS
meas tran settled_low avg vdiff from=$&settled_low_from to=$&stop
meas tran settled_high avg vdiff from=$&settled_high_from to=$&down
meas tran before_up avg vdiff from=0 to=$&up
meas tran range_high find v(range) at=$&settled_high_from
meas tran range_low find v(range) at=$&settled_low_from
let range_swing_v = range_high - range_low
let range_offset_mv = 1000 * (settled_high - settled_low)
let low_drift_mv = 1000 * (settled_low - before_up)
print range_swing_v range_offset_mv low_drift_mv

* ERRORS 20 US AFTER EACH TOGGLE
meas tran after_up find vdiff at=$&check_up
meas tran after_down find vdiff at=$&check_down
let up_error = abs(after_up - settled_high)
let down_error = abs(after_down - settled_low)
let up_error_mv = 1000 * up_error
let down_error_mv = 1000 * down_error
let mode_error_mv = 1000 * (up_error + down_error + abs(up_error - down_error)) / 2
print up_error_mv down_error_mv
print mode_error_mv
.endc
