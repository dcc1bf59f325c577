startup: bias start-up after a supply ramp from zero
.include ../spice/didtia.spice
.include fixture.inc
.include normal.inc

.param ramp_us=1
Vsupply supply 0 PWL(0 0 {ramp_us * 1u} {vdd})
Rsupply supply vdd 0.5
Cdecouple vdd 0 100p
Ipd pd 0 DC 0
Xdut vdd vss inp outp outn code0 code1 code2 dac_on hold itest didtia

.option method=gear
.tran 10n {ramp_us * 1u + 20u} 0 50n uic

.control
save v(supply) @n.xdut.xbias.xmpost.nsg13_lv_pmos[ids]
run
let supply_final = v(supply)[length(v(supply)) - 1]
let bias = abs(@n.xdut.xbias.xmpost.nsg13_lv_pmos[ids])
let bias_final = bias[length(bias) - 1]
let ramp_top = 0.9999 * supply_final
let bias_target = 0.9 * bias_final
meas tran ramp_end when v(supply)=$&ramp_top rise=1
meas tran bias_settled when bias=$&bias_target rise=last
let bias_final_ua = 1e6 * bias_final
let delay = bias_settled - ramp_end
let delay_us = 1e6 * (delay + abs(delay)) / 2
print bias_final_ua
print delay_us
.endc
