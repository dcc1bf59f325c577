psr: supply ripple to differential output, 1 MHz to 5 GHz, no light
.include ../spice/didtia.spice
.include fixture.inc
.include normal.inc

* SUPPLY WITH RIPPLE
Vsupply supply 0 DC {vdd} AC 1
Rsupply supply vdd 0.5
Cdecouple vdd 0 100p

Ipd pd 0 DC 0
Xdut vdd vss inp outp outn code0 code1 code2 dac_on hold itest didtia

.control
save supply vdd outp outn
ac dec 40 1e6 5e9

* The ratio to the source divides by zero, and stops the run, if the source carries no ripple.
let psr = db(v(outp,outn) / v(supply))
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
