* LOOP GAIN BY DOUBLE INJECTION
* Expects the loop broken by vinj (plus side on the loop's input node loop_b, minus side on the
* driving node loop_a) and iinj from ground into loop_a, both with AC 0 in the netlist.
* T = (Tv Ti - 1) / (Tv + Ti + 2), from a voltage and a current injection (Middlebrook).
.control
save loop_a loop_b i(vinj)
alter @vinj[acmag] = 1
alter @iinj[acmag] = 0
ac dec 40 10 1e9
let tv = -v(loop_a) / v(loop_b)
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 40 10 1e9
let ib = -i(vinj)
let ti = (1 - ib) / ib
let loop = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
let loop_dc_db = loop_db[0]
let loop_dc_deg = loop_deg[0]
meas ac loop_cross_hz when loop_db=0 fall=1
meas ac loop_cross_deg find loop_deg at=$&loop_cross_hz
* A loop whose gain starts near 180 degrees feeds back positively, so its margin counts from there.
let pm_deg = 180 + loop_cross_deg - 360 * (abs(loop_dc_deg) gt 90)
print loop_dc_db
print loop_dc_deg
print pm_deg
.endc
