postamp_ac: differential gain of postamp alone, 1 MHz to 20 GHz
Xdut vdd vss dsig dref outp outn corr cref ibias postamp

Vsupply vdd 0 {vdd}
Vground vss 0 0

* CORE DRAINS
* Common mode as the core's d_sig over the corners (0.81 to 0.91 V)
Vdsig dsig 0 DC {0.4 * vdd + 0.386} AC 0.5
Vdref dref 0 DC {0.4 * vdd + 0.386} AC -0.5

* LOOP OUTPUTS AT THEIR REFERENCE
Vcorr corr 0 DC {0.7 * vdd}
Vcref cref 0 DC {0.7 * vdd}

* BIAS
* ibias comes from a copy of the bias block's 44 uA PMOS output, so it has that source's impedance.
Iref pgate 0 44u
XMref pgate pgate vdd vdd sg13_lv_pmos w=44u l=2u ng=44 m=1
XMpost ibias pgate vdd vdd sg13_lv_pmos w=44u l=2u ng=44 m=1

* LIMITING AMPLIFIER INPUT AND WIRE
* As in fixture.inc: a 40 um pair at 0.13 um on its own supply, and 20 fF of wire a side
XMlap la_outn outp la_tail vss sg13_lv_nmos w=40u l=0.13u ng=8
XMlan la_outp outn la_tail vss sg13_lv_nmos w=40u l=0.13u ng=8
Vla la_vdd 0 {vdd}
Rlap la_vdd la_outn 400
Rlan la_vdd la_outp 400
Ila la_tail vss 1m
Cwirep outp vss 20f
Cwiren outn vss 20f

.control
save outp outn
op
let output_cm_v = (v(outp) + v(outn)) / 2
print output_cm_v
ac dec 40 1e6 20e9
let gain = vdb(outp, outn)
meas ac gain_100m_db find gain at=100e6
let gain_cut = gain_100m_db - 3
meas ac f3db_hz when gain=$&gain_cut fall=last
let bw_ghz = f3db_hz / 1e9
print bw_ghz
.endc
.end
