core_ac: transimpedance of rgc_core alone, 1 MHz to 20 GHz
.include range.inc
Xdut vdd vss inp d_sig d_ref vbmb range rgc_core

Vsupply vdd 0 {vdd}
Vground vss 0 0

* PHOTODIODE
Ipd pd 0 DC 0 AC 1
.param cpd=0.3p
Cpd pd 0 {cpd}
Rpd pd inp 50

* MB BIAS
* One MB finger fed 50 uA, as in the bias block.
Ibias vdd vbmb 50u
XMrep vbmb vbmb vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* POST-AMPLIFIER INPUT
Cload_sig d_sig vss 100f
Cload_ref d_ref vss 100f

.control
save d_sig d_ref
ac dec 40 1e6 20e9
let zt = vdb(d_sig, d_ref)
meas ac zt_100m_dbohm find zt at=100e6
let zt_cut = zt_100m_dbohm - 3
meas ac f3db_hz when zt=$&zt_cut fall=last
let bw_ghz = f3db_hz / 1e9
print bw_ghz
.endc
.end
