model_noise: input-referred noise and transimpedance to the drains of the core alone, from the photodiode
.include fixture.inc
.include range.inc
* The limiting amplifier of the fixture has no front end to drive it here, so its inputs are held.
Voutp outp 0 DC {vdd - 0.3}
Voutn outn 0 DC {vdd - 0.3}
Vdd vdd 0 {vdd}
Vddb vddb 0 {vdd}
Xcore vdd vss inp d_sig d_ref vbmb range rgc_core
Xbias vddb vss vbmb ib_post ib_ota ib_dac bias

Ipd pd 0 DC 0 AC 1

* The sweeps run past 2.5 GHz, because ngspice ends a sweep on its last grid point below the stop.
.control
ac dec 20 10e6 3e9
wrdata core_transimpedance.txt v(d_sig)-v(d_ref)
noise v(d_sig,d_ref) ipd dec 20 10e6 3e9
setplot previous
wrdata core_noise.txt inoise_spectrum
.endc
