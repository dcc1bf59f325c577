noise: input-referred noise of the whole front end, 10 MHz to 2.5 GHz
.include ../spice/didtia.spice
.include supply.inc
.include fixture.inc
.include normal.inc

Ipd pd 0 DC 0 AC 1
Xdut vdd vss inp outp outn code0 code1 code2 dac_on hold itest range didtia

.control
* A logarithmic sweep ends on its last grid point below the stop (2.24 GHz at 20 a decade), which
* left the top of the band out and read 6% low, so the sweep is linear and ends at 2.5 GHz exactly.
noise v(outp,outn) ipd lin 250 10e6 2.5e9 1
setplot noise2
let in_avg_pa = 1e12 * inoise_total / sqrt(2.5e9 - 10e6)
print in_avg_pa
print all > noise_totals.txt
wrdata noise_curve.txt noise1.inoise_spectrum
.endc
