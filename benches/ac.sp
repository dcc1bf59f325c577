ac: transimpedance of the whole front end, 10 kHz to 20 GHz
.include ../spice/didtia.spice
.include supply.inc
.include fixture.inc
.include normal.inc
.include range.inc

Ipd pd 0 DC 0 AC 1
Xdut vdd vss inp outp outn code0 code1 code2 dac_on hold itest range didtia

.control
* The core is simulated extracted, where the signal half's node a is the flat net xsig_a.
save outp outn xdut.d_sig xdut.xcore.xsig_a
ac dec 40 1e4 20e9
let zt = vdb(outp,outn)
meas ac zt_100m_dbohm find zt at=100e6
let zt_cut = zt_100m_dbohm - 3
meas ac f3db_hz when zt=$&zt_cut fall=last
meas ac zt_peak_dbohm max zt from=100e6 to=20e9
let bw_ghz = f3db_hz / 1e9
let peaking_db = zt_peak_dbohm - zt_100m_dbohm
print bw_ghz
print peaking_db
wrdata zt_curve.txt zt

* PASS BAND
* Below the couplings the stage is a plain common gate, and below the loop's crossover the output
* is nulled, so the band's flatness is taken from 1 MHz to the band edge and its low corner from
* the sweep's start, where the loop holds the output well under the 3 dB line.
meas ac band_min_dbohm min zt from=1e6 to=$&f3db_hz
meas ac band_max_dbohm max zt from=1e6 to=$&f3db_hz
meas ac low_corner_hz when zt=$&zt_cut rise=1
let low_corner_khz = low_corner_hz / 1e3
print band_min_dbohm band_max_dbohm low_corner_khz

* POLE ESTIMATES
* The -3 dB frequency of each node's own response to Ipd, against its level at 100 MHz.
let node_a = vdb(xdut.xcore.xsig_a)
let node_d = vdb(xdut.d_sig)
let node_out = vdb(outp)
meas ac a_100m find node_a at=100e6
meas ac d_100m find node_d at=100e6
meas ac out_100m find node_out at=100e6
let a_cut = a_100m - 3
let d_cut = d_100m - 3
let out_cut = out_100m - 3
meas ac a_3db_hz when node_a=$&a_cut fall=last
meas ac d_3db_hz when node_d=$&d_cut fall=last
meas ac out_3db_hz when node_out=$&out_cut fall=last
let pole_a_ghz = a_3db_hz / 1e9
let pole_d_ghz = d_3db_hz / 1e9
let pole_out_ghz = out_3db_hz / 1e9
print pole_a_ghz
print pole_d_ghz
print pole_out_ghz
.endc
