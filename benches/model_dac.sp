model_dac: current per code and bias settling of the test DAC alone
* Both outputs are held at the core's operating X voltage (vx), as the tester holds itest.
Vdd vdd 0 {vdd}
Vddb vddb 0 {vdd}
Vground vss 0 0
Xdac vdd vss out itest code0 code1 code2 dac_on ib_dac test_dac
Xbias vddb vss vbmb ib_post ib_ota ib_dac bias

Vout out 0 DC {vx} AC 1
Vitest itest 0 DC {vx}
Vcode0 code0 0 DC 0
Vcode1 code1 0 DC {vdd}
Vcode2 code2 0 DC {vdd}
Vdac_on dac_on 0 DC 0 PWL(0 0 100n 0 101n {vdd})

.option method=gear
.csparam vdd_level = {vdd}
.control
save i(vout) i(vitest) i(vdd) i(vddb) out dac_on

* OFF
op
let idd_dac_ma = -1000 * (i(vdd) + i(vddb))
print idd_dac_ma
ac dec 10 1e8 1e10
wrdata dac_output.txt i(vout) v(out)

* SETTLING AT CODE 6
tran 2n 20u 0 20n
wrdata dac_settle.txt -i(vout) v(dac_on)

* CODES 1 AND 6
alter vdac_on dc = $&vdd_level
alter vcode0 dc = $&vdd_level
alter vcode1 dc = 0
alter vcode2 dc = 0
op
let dac_1_ua = -1e6 * i(vout)
let replica_1_ua = -1e6 * i(vitest)
print dac_1_ua replica_1_ua
alter vcode0 dc = 0
alter vcode1 dc = $&vdd_level
alter vcode2 dc = $&vdd_level
op
let dac_6_ua = -1e6 * i(vout)
let replica_6_ua = -1e6 * i(vitest)
print dac_6_ua replica_6_ua
.endc
