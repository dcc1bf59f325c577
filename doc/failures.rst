Design failures
===============

Each entry is a failure met while designing, with its cause and the fix or the state it was
left in. Figures are from the schematic at the corner named.

F1. Common-gate DC current gain (x below 10)
  x = VX (gm/ID)(1 + gmb/gm) of M1 reached 6.0 at tt (5.0 at ss_hot) against the plan's 10.
  At VX of 0.45 V, x = 10 needs gm/ID near 20, which is about 2 uA/um at L = 0.13 um, so M1
  would be about 640 um wide for 1.3 mA, and its drain capacitance alone would hold the d_sig
  pole near 1.5 GHz. A sweep of M1 from 80 to 150 um at tt moved x from 5.0 to 6.4 and the
  d_sig bandwidth of the RGC alone from 3.45 to 2.57 GHz, and 120 um was kept. The DC current
  gain then sits 1.2 dB under the gain at 100 MHz, and dc_zt measured -1.09 dB at tt in the
  testmode bench (limit +-1.5 dB). Row op_x stays open.

F2. Post-amplifier input capacitance closes the band
  The whole front end gave 1.53 GHz at tt while the RGC alone (60 fF on d_sig) gave 2.89 GHz
  and the post-amplifier alone 4.2 GHz. The pair (130 um at 1 mA a side) puts about 200 fF
  on d_sig: gate-drain overlap of about 55 fF counted 2.5 times, because d_ref is held quiet
  and the pair is driven from one side, plus the gate-source terms. The d_sig pole estimate
  was 1.79 GHz.

F3. Hold droop from gate leakage
  The first hold drifted corr by 4 to 27 mV over 2 ms, depending on corner. Thin-oxide gate
  leakage of the 20 um2 OTA input (7 to 56 pA) and the hold switch's PMOS drain junction (up
  to 150 pA at 85 C) charged the 5 pF hold capacitor. In hold the OTA now follows a small
  buffer of corr, so no large gate sits on corr, cref is held by a twin switch on a twin
  10 pF capacitor so that what leaks from the steering gates moves both sides alike, and the
  switch's PMOS well is tied to the OTA output. The output drift fell to 0.04 to 0.39 mV
  over 2 ms in the block bench of the offset loop.

F4. Output common mode at ss_hot
  The post-amplifier's output common mode is 0.70 to 0.72 V at ss_hot with wcs resistors,
  against at least 0.75 V for the limiting amplifier's input. The beta-multiplier bias does
  not lower the pair current enough there (1.05 of nominal at ss_hot).

F5. Beta-multiplier spread
  A plain beta multiplier gave -30% of its current at ss_cold. The left device now has a
  shorter L than the right one, and its higher threshold adds a term that falls with
  temperature. The outputs stay within -10% and +6% of nominal over the four corners.

F6. Test DAC compliance
  At out = 0.25 V the unit cascode is 35 mV short of saturation at tt and 77 mV short at
  ss_hot by the model's own saturation voltage. The units run in weak inversion, so the
  current moves only 0.5 to 1.0%. Random mismatch between the main DAC and the replica gives
  about 2% at 3 sigma on the step from code 1 to code 6.

F7. Transient of the 2 ms hold crawled
  The testmode bench took 5 ns steps through the 2 ms hold after the clock stopped, since no
  step ceiling was given. The transient now has a 2 us ceiling, and the digital edges still
  set their own breakpoints.
