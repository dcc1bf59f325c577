psr: supply ripple at the IP's vdd pin to differential output, 1 MHz to 5 GHz, no light
.include ../spice/didtia.spice
.include supply.inc
.include fixture.inc
.include normal.inc
.include range.inc

Ipd pd 0 DC 0
Xdut vdd vss inp outp outn code0 code1 code2 dac_on hold itest range didtia

.control
save vdd outp outn
alter @vsupply[acmag] = 1
ac dec 40 1e6 5e9

* The ripple is taken at the IP's own pin, since the supply network filters the source above 3 GHz.
* The ratio divides by zero, and stops the run, if the source carries no ripple.
let psr = db(v(outp,outn) / v(vdd))
let psr_max_db = vecmax(psr)
let psr_1m_db = psr[0]
wrdata psr_curve.txt psr
let index = 0
let peak = 0
while index < length(psr)
  if psr[index] >= psr_max_db
    let peak = index
  end
  let index = index + 1
end
let psr_peak_ghz = real(frequency[peak]) / 1e9
print psr_max_db
print psr_peak_ghz
print psr_1m_db
.endc
