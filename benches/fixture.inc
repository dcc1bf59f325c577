* GROUND
Vground vss 0 0

* PHOTODIODE
.param cpd=0.3p
Cpd pd 0 {cpd}
Rpd pd inp 50

* LIMITING AMPLIFIER INPUT AND WIRE
* 40 um at 0.13 um gives about 50 fF a gate with its overlaps.
* The load has its own supply, so it stays out of the front end's supply current.
XMlap la_outn outp la_tail vss sg13_lv_nmos w=40u l=0.13u ng=8
XMlan la_outp outn la_tail vss sg13_lv_nmos w=40u l=0.13u ng=8
Vla la_vdd 0 {vdd}
Rlap la_vdd la_outn 400
Rlan la_vdd la_outp 400
Ila la_tail vss 1m
Cwirep outp vss 20f
Cwiren outn vss 20f
