model_ac: transimpedance of the model, with the photodiode and load of the ac bench
.include supply.inc
.include fixture.inc
.include range.inc
.include normal.inc

Ipd pd 0 DC 0 AC 1
N1 vdd vss inp outp outn code0 code1 code2 dac_on hold itest range didtia_model

.control
save outp outn inp
op
let vx_v = v(inp)
let vcm_v = (v(outp) + v(outn)) / 2
print vx_v vcm_v
ac dec 40 1e6 20e9
let zt = vdb(outp,outn)
meas ac zt_100m_dbohm find zt at=100e6
let zt_cut = zt_100m_dbohm - 3
meas ac f3db_hz when zt=$&zt_cut fall=last
meas ac zt_peak_dbohm max zt from=100e6 to=20e9
let bw_ghz = f3db_hz / 1e9
let peaking_db = zt_peak_dbohm - zt_100m_dbohm
print bw_ghz
print peaking_db
.endc
