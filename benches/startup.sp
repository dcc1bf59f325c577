startup: bias start-up from its zero-current state after a supply ramp
.include ../spice/didtia.spice
.include fixture.inc
.include normal.inc
.include range.inc

.param ramp_us=1
.param release={ramp_us * 1u}
Vsupply supply 0 DC {vdd} PWL(0 0 {release} {vdd})
Rsupply supply vdd 0.5
Cdecouple vdd 0 100p
Ipd pd 0 DC 0
Xdut vdd vss inp outp outn code0 code1 code2 dac_on hold itest range didtia

* CORE HELD OFF
* A ramp under uic starts the beta multiplier by itself, so the bench holds the core's gates in
* the zero-current state (pgate on vdd, ngate on vss) through the ramp and opens both switches
* at its end. Only the start-up leg can then start the core. The .op runs with them open.
Vhold_ctl hold_ctl 0 DC 0 PWL(0 1 {release} 1 {release + 1n} 0)
Shold_p xdut.xbias.pgate vdd hold_ctl 0 hold_switch
Shold_n xdut.xbias.ngate vss hold_ctl 0 hold_switch
.model hold_switch sw vt=0.5 vh=0.1 ron=10 roff=1e12

* reltol=1e-4: at the default, the run without the start-up leg at ff_cold stopped with
* 'timestep too small' at pd as the bias crept up about 10 us after release (F58).
.option method=gear reltol=1e-4
.tran 10n {release + 20u} 0 100n uic
.control
save hold_ctl @n.xdut.xbias.xmpost.nsg13_lv_pmos[ids]

* OPERATING VALUE
op
let bias_op = abs(@n.xdut.xbias.xmpost.nsg13_lv_pmos[ids])
let bias_op_ua = 1e6 * bias_op
print bias_op_ua
set bias_op = "$&bias_op"

* RAMP AND RELEASE
run
let bias = abs(@n.xdut.xbias.xmpost.nsg13_lv_pmos[ids])
let last = length(time) - 1
let bias_final_ua = 1e6 * bias[last]
let final_ratio = bias[last] / $bias_op
print bias_final_ua
print final_ratio

* A bias that never reaches 90% of its operating value reads the whole span after release.
let below = bias lt 0.9 * $bias_op
let held = v(hold_ctl) gt 0.5
let delay = vecmax(time * below) - vecmax(time * held)
let delay_us = 1e6 * (delay + abs(delay)) / 2
print delay_us
.endc
