model_core: input admittance, current gain and drain impedance of the core alone
* The bias block has its own supply, so that its share of the supply current can be told apart.
Vdd vdd 0 {vdd}
Vddb vddb 0 {vdd}
Vground vss 0 0
Xcore vdd vss inp d_sig d_ref vbmb range rgc_core
Xbias vddb vss vbmb ib_post ib_ota ib_dac bias
.include range.inc

Iin 0 inp DC 0 AC 1
Idrain 0 d_sig DC 0 AC 0

.control
save inp d_sig d_ref i(vdd) i(vddb)
op
let vx_v = v(inp)
let vd_sig_v = v(d_sig)
let vd_ref_v = v(d_ref)
let idd_core_ma = -1000 * i(vdd)
let idd_bias_ma = -1000 * i(vddb)
print vx_v vd_sig_v vd_ref_v idd_core_ma idd_bias_ma

* INPUT AND CURRENT GAIN
ac dec 20 1e4 20e9
wrdata core_input.txt v(inp) v(d_sig)

* DRAIN
alter iin acmag = 0
alter idrain acmag = 1
ac dec 20 1e4 20e9
wrdata core_drain.txt v(d_sig)
.endc
