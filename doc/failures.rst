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
  testmode bench (``scripts/sim.tcl``, schematic, first cut) (limit +-1.5 dB). Row op_x stays open.

F2. Bandwidth of the whole front end
  Three attempts were made, each on the whole front end at the four corners with
  ``scripts/sim.tcl ac`` (schematic, the 40 um limiting-amplifier load unless said).

  - First cut: 1.42 GHz at tt and 57.4 dBOhm (1.53 GHz with a 16 um load). The RGC alone
    (60 fF on d_sig) gave 2.89 GHz and the post-amplifier alone 4.2 GHz, but the pair (130 um
    at 1 mA a side) put about 200 fF on d_sig: 55 fF of gate-drain overlap counted 2.5 times,
    because d_ref is held quiet and the pair is driven from one side, plus the gate-source
    terms.
  - Second: a 60 um pair at 1.45 mA a side under cascodes, PMOS bleed sources past RL, MB
    doubled with RB halved. 1.90 GHz at tt, 1.75 at ss_cold, 1.76 at ss_hot, 2.03 at
    ff_cold, with 57.6 to 58.5 dBOhm. The output node then dominated.
  - Third: a cross-coupled pair with separate sinks and an 85 fF cmim between its sources
    puts a negative capacitance on the outputs, with more bleed at L = 0.18 um and smaller
    cascodes. 2.72 GHz at tt, 2.50 at ss_cold, 2.48 at ss_hot and 2.92 at ff_cold, 57.9 to
    58.8 dBOhm, peaking at most 0.58 dB (ss_cold), noise at most 17.5 pA/rtHz (ss_hot), and
    idd 9.0 mA at tt and 10.6 mA at ff_cold.

  Rejected on the way: M1 at 60 or 96 um (x fell to 4.5), RD of 180 Ohm (54.9 dBOhm), a
  cascode on M1 (M1 in triode), larger cross-pair capacitors (1.1 to 3.3 dB of peaking) and
  a 48 um pair (the tail left saturation at ss_hot). The input current gain now limits near
  3 GHz, since the auxiliary pole at A sits near 1.1 GHz with Cgd1 counted about five times.

F3. Hold droop from gate leakage
  The first hold drifted corr by 4 to 27 mV over 2 ms, depending on corner. Thin-oxide gate
  leakage of the 20 um2 OTA input (7 to 56 pA) and the hold switch's PMOS drain junction (up
  to 150 pA at 85 C) charged the 5 pF hold capacitor. In hold the OTA now follows a small
  buffer of corr, so no large gate sits on corr, cref is held by a twin switch on a twin
  10 pF capacitor so that what leaks from the steering gates moves both sides alike, and the
  switch's PMOS well is tied to the OTA output. The output drift fell to 0.04 to 0.39 mV
  over 2 ms in the block bench of the offset loop.

F4. Output common mode at ss_hot
  The first post-amplifier's output common mode was 0.70 to 0.72 V at ss_hot with wcs
  resistors, against at least 0.75 V for the limiting amplifier's input, because the
  beta-multiplier bias does not lower the pair current there (1.05 of nominal at ss_hot). The
  PMOS bleed sources of the second and third attempts of F2 carry part of the pair current
  past RL, and the third gives 0.77 V at ss_hot.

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

F8. Testmode transient stopped at clock edges
  Under signoff the testmode bench stopped with 'timestep too small' at node vdd on a rising
  clock edge (65 ns, 115 ns or 1.03 to 1.2 us, depending on corner and options) while the
  sequencer's flops toggled. A 100 pF decoupling capacitor on the bench supply, tighter
  tolerances (reltol 1e-4, abstol 1e-11, vntol 1e-5, itl4 50), a larger gmin and trapezoidal
  integration did not cure it at every corner. A 0.5 ns step ceiling did, but makes the 2 ms
  hold far too slow. KLU alone still failed at ss_hot. The bench now holds the step under
  0.5 ns with a pacing pulse source while the clock runs (2.2 us), and uses Gear with KLU.

F9. Systematic offset of the loop
  With the second post-amplifier the dark output offset, without mismatch, was -1.3 mV at
  tt, -2.9 mV at ss_cold and -3.9 mV at ss_hot, and the eye's start offset failed its 1 mV
  check. The OTA's input pair sat in triode: its 4/5 um diode load needed about 0.56 V at ss,
  which left the pair 0.19 to 0.21 V against a saturation voltage of 0.245 V once the
  outputs rose to 0.8 to 0.9 V. The first-stage gain fell to a few, and the second stage's
  imbalance appeared at the input. A 10/2 um load, and a second stage whose input device
  matches the load's VSG, brought the offset to within 0.15 mV at every corner
  (``scripts/sim.tcl offset``, schematic). The fix needs vdd less the output common mode of at
  least 0.18 V at ss.

F10. Supply ripple near 2 GHz
  The psr bench (tt, schematic, before the fix) gave +3.4 dB at 2.2 GHz. From 20 MHz up, d_sig
  takes 0.90 of the supply ripple, because G and X follow vdd by about 0.11 and 0.13, and above
  1 GHz it rolls off with RD and its own capacitance (RD Cd near 45 ps). CF held d_ref on vdd
  above 200 MHz, so d_sig - d_ref reached 0.43 of the ripple near 3 GHz, where the
  post-amplifier still has a gain of 3 to 4.

  - First try: CF returned to a node fed from vdd through 11 Ohm with 4.5 pF to vss, so that
    the node rolls off as d_sig does. About -10 dB remained from 0.3 to 1.2 GHz, because d_ref
    then took all of the ripple where d_sig takes 0.9.
  - Fix: 0.1 of the filter (CG, 0.4 pF) returns to vss and 2.9 pF (CF) to the node ripple, fed
    by RR (10 Ohm, RD's length at 26 times its width, so it tracks RD) with CR (4.4 pF). The
    psr bench gives -16.9 dB at tt, -17.5 at ss_hot, -16.7 at ss_cold and -14.7 at ff_cold
    (``signoff sim ... psr``, schematic), and -16.7 and -16.2 dB at the crossings
    (``scripts/sim.tcl psr``, mos_ff 1.08 V 85 C wcs and mos_ss 1.32 V -20 C bcs). Above
    3 GHz the RGC's own loop makes d_sig fall faster than one pole, and ff_cold is left 5 dB
    short of the -20 dB aim. A cmim of 0.15 to 0.3 pF on the dummy's X, where the photodiode
    loads the signal half, did not help.
  - The PRBS7 eye at tt with a 5 mV peak sine on the bench supply (a copy of the eye bench
    outside the project, ``scripts/eye.tcl`` on its output) gave an eye ratio of 0.646 at
    2.22 GHz before the fix, and 0.976 at 2.22 GHz and 0.956 at 3.97 GHz (the new worst
    frequency) after it, against 0.989 without ripple. No bit errors in any of them.

F11. Supply ripple through cref near 1 MHz
  At 1 MHz corr followed vdd by 0.95 (the OTA's PMOS output stage under its Miller capacitor)
  and cref by 0.47 (the divider at 0.70 vdd on its hold twin), which gave -9.0 dB at the
  output (psr bench, tt). Returning CR alone to vdd made it worse (about -4.6 dB above 10 MHz),
  since corr, held by CH on vss, takes no ripple there. Both hold capacitors now return to
  vdd, and the divider has ten times its resistance (221 and 516 kOhm, a 100 kHz corner with
  CR, 1.6 uA), so cref takes the ripple as corr does above the loop's crossover. The psr bench
  gives -31.0 dB at 1 MHz at tt (-29.7 at ff_cold). The largest residue, -24 dB near
  150 kHz, lies below the bench's band, inside the loop's own bandwidth.

F12. Overload recovery (row overload left open)
  The overload bench (tt, schematic, before any change) left 17.3 mV 100 ns after the pulse.
  The printed nodes showed two stores of about equal sign:

  - The RGC couplings. With the loop held the error is still 11.6 mV, and a 50 uA pulse
    leaves one twentieth of it, so it is the linear step response of the coupling shelf: the
    DC current gain sits 1.2 dB under the boosted gain (x near 6, F1), and the couplings at
    2.6 and 4 MHz ring for several hundred nanoseconds.
  - The offset loop. The sense filters reach 149 mV of differential, and corr steps by 15 mV
    over 300 ns, which is 5.7 mV at the output at the check time.

  Three attempts were made (overload bench, schematic):

  - Loop slowed on large errors: a weak-inversion OTA pair (20/2 um, a third of the tail, the
    same gm and crossover) gave 15.5 mV at tt. The pair lost its headroom at 1.08 V, and the
    systematic offset rose to 1.25 mV at ss_cold (1.55 mV at 50 uA), against the eye's 1 mV
    start-offset row. Not kept.
  - Couplings. Slower couplings (four and ten times) cut the tail, but the testmode bench reads
    dc_zt 0.85 to 1.05 us after a code step, and the response was still 0.36 and 0.28 dB from
    its final value there. Much faster couplings (a tenth) clear the tail, but the divider
    then loads A and a 20 ns pulse loses 13% of its peak. The divider at a third (6.3 and
    34 kOhm, RB1 still ten times RB) and RBB at 0.7 (29 kOhm) move the couplings to 8 and
    5.5 MHz, cost 0.07 pA/rtHz of noise at ss_hot and leave 9.8 mV at tt, 9.1 at ss_hot,
    11.3 at ss_cold and 12.7 at ff_cold. Kept.
  - A limiter ahead of the integration: a resistively loaded NMOS preamplifier (gain near 7)
    in front of a scaled OTA pair cut corr's step from 12 to 5 mV, but the coupling ring
    (+5 mV at 150 to 200 ns) stayed, giving 5.4 to 6.0 mV over the corners with 69.6 deg of
    loop margin at ff_cold. The weak-inversion pair at a sixth of the tail (a 105 kHz
    crossover) gave 4.4 to 6.9 mV with the margin moved to 83 to 87 deg. Both were run with
    the divider at a third and RBB at a half. Neither met ff_cold, both moved the loop margin.
    Not kept.

  The row stays open at 12.7 mV (ff_cold). The remaining error is corr's step (20 mV at
  ff_cold, from the full 0.52 V overload on the sense filters) and the ring of the couplings.
  Both come down only with a higher x (F1) or a limiter that keeps the loop's margin.

F13. Start-up bench that could not fail
  The startup bench ramped the supply under uic, and the ramp started the beta multiplier by
  itself, so it passed with the start-up leg removed. The bench now holds pgate on vdd and
  ngate on vss through the ramp and releases them at its end. Even so, leakage alone starts the
  core without the leg after 5.2 us at tt, 2.2 us at ss_hot and 10 us at ff_cold, and never
  within 20 us at ss_cold (``signoff sim ... startup`` on a copy with
  ``tests/faults/no_startup.patch``, schematic). The 5 us row therefore misses the fault at
  ss_hot. We added row startup_leg (at most 1 us), which the leg meets with 0.12 to 0.20 us at
  the four corners, and row startup_final for the final current.

F14. Longer MB replica
  A single 2 um replica finger gave va_headroom_v a sigma of 41 mV at ss_hot (op, 30 samples),
  39 mV of it from the replica. A replica at 6 um by 0.39 um or 8 um by 0.52 um, with the
  same W/L and feed, put vbmb so low that MB nearly turned off (A at 0.95 to 1.26 V over the
  four corners, op, schematic), because the kit's threshold falls steeply with L above
  0.13 um. The replica is now 16 of MB's own fingers in four stacks of four. Stacking lowers
  the current at a given gate voltage by about 18%, nearly alike at the four corners (A moved
  49 to 53 mV), so the feed is trimmed to 41 uA. The replica's share of the sigma fell to
  10 mV, and the least of 30 samples at ss_hot rose from 0.072 to 0.119 V.

F15. Longer reference devices of the post-amplifier
  To cut the output common mode's mismatch, MB and MBR were first drawn at 32 um by 0.6 um and
  MPD at 8 um by 0.36 um. The tail fell from 2.75 to 1.09 mA at tt (probe deck on the op
  fixture), since the threshold again depends on L. A first composite of two stacks of two
  units halved W/L, and the tail doubled. Four stacks of two units keep W/L and raise the tail
  by 11% at tt, ss_hot and ff_cold and 17% at ss_cold, so the post-amplifier's feed is 44 uA
  and the tail now sits within 1% of its old value at three corners and 5% above at ss_cold.
  With the composites the common mode's sigma at ss_hot fell from 10.0 to 5.1 mV, and seven
  more bleed units on each side (44 in all) moved its mean to 0.795 V. What remains is mostly
  the beta multiplier's own mismatch (about 4 mV of common mode and 9 mV at A), which is left
  as it is.

F16. Saturation of the post-amplifier's tail at ss_hot
  MT had 8.4 mV of vds - vdsat at ss_hot in the dark, 4.1 mV in the worst of 30 mismatch
  samples (op) and 0.4 mV with 100 uA of DC light (a copy of the op deck). Its vdsat was the
  first suspect, but in the kit's model it hardly depends on width there. A lone MT at 2.47 mA
  and ss_hot gave 153 mV at 960 um, 141 mV at twice and 135 mV at four times the width, and
  MB and the other sinks on ibias would have had to grow with it. The room was taken from the
  pair's VGS instead.

  - First try: the tail cut to 96 units and the pair widened to 80 um in 16 fingers at the
    same gm, with 35 bleed units and the cascodes at 0.15 um. The tail got 47 mV, but the
    larger Cgs of the pair on d_sig took the bandwidth at ss_hot from 2.347 to 2.281 GHz and
    raised the gain there by 0.38 dB (ac).
  - Kept: the pair stays near 60 um but in four fingers of 15 um, whose VGS at the same
    current is about 20 mV lower than with 5 um fingers, with 106 tail units and 40 bleed
    units. The cascodes have 8 um fingers at 0.14 um, so the pair's drain rises with its source.

  The tail now has 44.7 mV at ss_hot and 40.1 mV in the worst of 30 samples, and the least
  margin of the four devices is 22.0 mV, on the pair (op). With 100 uA of light it is 17.2 mV,
  and 12.9 mV in the worst sample. The gain moved by -0.09 dB at ff_cold and the bandwidth by
  -0.5% at ss_hot (ac), and the supply current at tt fell from 8.92 to 8.70 mA (supply).

F17. Release kick under mismatch
  In hold the OTA follows corr through the corr buffer and the output buffer, so at release
  corr steps by the OTA's own offset plus the difference of the two buffers' offsets. With
  30 mismatch samples of the hold bench at tt (``signoff sim signoff/didtia.toml hold
  --samples 30``, schematic core), mean plus 3 sigma of the release kick was:

  - 1 by 1 um buffer inputs and 1 by 2 um mirrors, 10 pF hold capacitors: 19.0 mV;
  - 2 by 2 um and 2 by 4 um, 20 pF: 8.9 mV, with the hold drift at ffhl at 0.39 mV;
  - 4 by 4 um and 4 by 8 um, 20 pF: 5.9 mV, with the hold drift at ffhl at 0.45 mV.

  The kick falls as the square root of the buffer area while the drift rises with it, and the
  OTA's own offset (1.2 mV sigma from its 20 um2 pair) stays in both modes, so 1 mV at
  3 sigma cannot be reached by sizing. It needs the follower's offset stored at hold entry
  (an auto-zero of the hold path). The 2 by 2 um buffers are kept, and the row stays open.
  With both hold capacitors on vdd (F11), the same run on the extracted core gives 10.6 mV at
  tt, and the drift at ffhl is 0.29 mV (``signoff sim signoff/crossings.toml hold``).

F18. Layout script painted over its last run
  The first runs of ``layout/rgc_core.tcl`` loaded ``build/layout/rgc_core.mag`` from the
  previous run and painted on top of it, so a wire that had moved stayed where it was and
  Magic reported a Metal2 spacing error that the script did not draw. The script now deletes
  the old .mag and .gds files before it starts.

F19. vss port label off the ring
  The vss label sat on the substrate ring, whose Metal1 is only 0.16 um wide. Magic moved the
  label's edge 0.01 um off the metal (KLayout Pin.e), and the extraction left the label on no
  net, so LVS reported the whole vss net as untied_substrate. vss is now labelled on the vss
  bus in Metal3.

F20. Metal2 under minimum area in the generators' pads
  With vias on, the rppd generator puts a 0.36 by 0.37 um Metal2 pad on each end of a 0.5 um
  strip (0.133 um2 against M2.d's 0.144), and the MOS generator with a 20% via cover does the
  same on two-finger dummies. Narrow strips and dummies are now drawn without vias, and the
  script adds its own via at the ends it wires. The script's own via pads are 0.3 by 0.5 um
  for the same rule.

F21. Cb's top plate wire short of the plate
  The TopMetal1 wire from the x stack stopped at the MIM's edge, 0.2 um short of the cap's
  own TopMetal1 (TM1.b). It now runs 1 um into the plate.

F22. Via4 under a MIM
  The first draft of the reference filter reached the bottom plates from below, with Via4
  arrays from RR's ripple straps into CF's plate, from the g column into Cc's plate and from
  the vss columns into CR's plate. The kit's KLayout deck accepts that, but Magic keeps Via4
  0.81 um from any MIM (MIM.i), and ``make layout`` stopped on its DRC count. Metal4 now ends
  on Metal5 tabs outside the MIMs: the ripple plane on a tab of CF between CR and CF, the vss
  columns on a tab below CR, and g comes down on TopMetal1 to a tab above Cc.

F23. EXTBlock of stacked RR units too close
  EXTBlock follows each rppd's pSD, which reaches 0.18 um past the poly heads. At a pitch of
  L + 1.45 um the four RR units left 0.23 um between their EXTBlocks, and the deck reported
  EXTB.b (0.31 um) three times. The pitch is now L + 1.55 um.

F24. vbmb link over RD's vdd via
  With the shorter bias resistors the RBB pair moved over RD's unit at -4.2 um, and the vbmb
  link, 0.8 um below the resistor pads, came 0.13 um from that unit's via pad on the vdd bus
  (M2.b). The link now runs 0.65 um below the pads, with 0.28 um to the via pad and 0.22 um
  to the pads' own Metal2.

F25. GDS without EXTBlock after a debugging run
  A copy of the layout script, run by hand to list Magic's DRC reasons, wrote
  ``build/layout/rgc_core.gds`` without ``layout/extblock.py``, and the next signoff run found
  no rppd in the layout. Only ``make layout`` gives a GDS that LVS can read, so a debugging
  copy must write elsewhere or be followed by ``make layout``.

F26. Model bandwidth 13.6% low at tt
  The first model bench gave 2.19 GHz and 57.44 dBOhm against 2.53 GHz and 58.13 dBOhm on
  transistors at tt (``signoff sim ... model``). The auxiliary node followed the coupling
  node, which is the low-pass of the input, instead of the input less it, so the boost acted
  below the couplings and vanished above them, and the input resistance at 100 MHz read
  57 Ohm against 18 Ohm. With the auxiliary node on the high-pass, the model gave 2.51 GHz
  (-0.8%) and 58.20 dBOhm.

F27. DAC settling read on the charge-injection spike
  At ss_cold the fit gave a DAC settling time of 56 ps. The output switch's charge injection
  at the dac_on edge spikes the current to 80 uA for about a nanosecond, above 63% of the
  final 44 uA, and the fit took the first crossing. It now takes the last crossing of that
  level after the edge, which gives 0.17 us at ss_cold.

F28. Wait after HOLD stretched by commands
  The first cut of the 256-clock wait (design review L6) reloaded only the low four bits of the
  count on STEP and CLEAR (83 cells). Each command inside the wait then added up to 15 clocks,
  and commands closer than 16 clocks kept the high bits from counting at all, so the testbench's
  case of seven STEPs and a CLEAR inside the wait saw ready still low at 256 clocks. STEP and
  CLEAR now reload the low bits only while the high bits are zero, so ready rises at the later
  of 256 clocks after HOLD and 15 after the last command, for 87 cells.

F29. Testmode bench of 35 minutes with the longer count
  The wait after HOLD (F28) took the sequencer from 762 to 1028 transistors, and the testmode
  bench, whose clock ran at 100 MHz for its first 2.9 us with a 0.5 ns step ceiling, went from
  22 to 35 minutes at tt, past the 30 minutes that CI aims at. A wait of 128 clocks (84 cells)
  still took 29 minutes, since the time follows the transistors that switch with the clock.
  The tester now clocks in four bursts (126 edges for 290), around the commands, both readings
  and the kick window, and the step ceiling follows the bursts. ``signoff sim
  signoff/didtia.toml testmode`` took 15 minutes a corner, the four corners at once. At tt
  every figure is within 0.01 dB or 0.02 mV of the run with the clock running throughout
  (dc_zt -1.12 dB, release kick 0.29 mV), and at ss_hot dc_zt is -1.22 dB, as in the CI run
  on 5794c7d.


F30. Wider degenerated bleeds cost the band
  To lower the bleeds' noise (design review R4-2) they were degenerated with about 80 Ohm of
  rppd, which needed 3 um units to keep the current, and the bandwidth at ss_hot fell from 2.27
  to 2.12 GHz for 19.2 to 18.6 pA/rtHz. Most of a bleed's drain capacitance is gate-drain
  overlap, which grows with width alone. The bleeds moved to L 0.13 um at the same W/L, which
  gave 2.32 GHz at the same noise. These runs used a netlist written from parameters with the
  extracted core (``signoff sim signoff/didtia.toml ac`` and ``noise``, ss_hot).

F31. Pair margin gone with more pair current
  With 128 tail units and a 72 um pair, the pair's vds - vdsat fell to -2 mV at ss_hot, because
  the cascodes' VGS rose with the current. Cascodes of 64 um at L 0.16 um give 36 mV. At
  L 0.13 um the margin was 16 mV (op, ss_hot, extracted core).

F32. Steering range lost at the lower RL
  With RL at 3.1 um the steer bench found no corr for +80 mV of correction at ss_cold and
  ss_hot. The steering sinks MS3 and MS4 went from 9 to 13 units, with M3 and M4 at 30 um.
  24 um at 12 units still missed at ss_cold (steer, extracted core).

F33. Peaking from a larger CX
  A larger cross-pair capacitor buys band but peaks. CX of 10.5 um gave 1.07 dB at ss_hot and
  9.6 um gave 0.73 dB at ss_cold. With 16 cross-pair sink units, 9.2 um gives 2.36 GHz with at
  most 0.45 dB (ac, extracted core, post-amplifier schematic with 40 fF output estimates).

F34. Supply rejection lost 2 dB with the wider post-amplifier
  The wider band of the re-sized post-amplifier also amplifies the core's d_sig - d_ref ripple
  near 3 GHz. Referred to the vdd pin, psr at ff_cold went from -14.09 to -12.31 dB and at
  sshc from -15.01 to -13.04 dB, both with 40 fF output estimates (psr, core extracted before
  its own fix). CX at 8 um won back 0.43 dB for 0.08 GHz at ss_hot, which we did not take.

F35. Bleeds at the edge of saturation (row op_bleed_saturation left open)
  The op bench did not read the bleeds. Once it did, MPP and MPN showed |vds| - |vdsat| of
  -12.7 mV at ss_hot and -15.0 mV at ffhl (``scripts/sim.tcl op``, every block schematic), since
  their degeneration takes 70 mV of the 0.29 V between vdd and the output common mode. Three
  attempts toward 20 mV of margin, at ss_hot (and ffhl) in the same runs:

  - Degeneration at 0.7 um for 1.0 um (RPD 4.35 um): +1.5 mV (+0.2 mV), noise +0.09 pA/rtHz,
    band unchanged. Kept.
  - The same with bleeds of 95 um (2.5 um units): +9.2 mV, band -0.05 GHz, noise +0.12.
  - The same with bleeds of 114 um (3 um units): +14.8 mV, band -0.11 GHz, noise +0.14.

  Degeneration at the rule's least length of 0.5 um gave +7.0 mV (+5.7 mV) and +0.17 pA/rtHz.
  The bleeds stay saturated at every corner, and the 20 mV margin would cost about 0.1 GHz,
  which the band cannot spare with the post-amplifier drawn, so the row stays open.

F36. First drawing of the post-amplifier
  ``layout/postamp.tcl`` met these on its way to zero DRC errors and an LVS match:

  - The substrate ring painted pwell over everything it enclosed, the bleeds' n-well included,
    and Magic refused the PMOS cells ("Can't overlap those layers"). The ring is drawn first,
    and the n-well is painted only around the PMOS cells.
  - The middle of the input pair was 33 um from the ring (LU.b, 20 um). A p-tie strip sits
    beside each end dummy of the pair.
  - The tie strip's Metal1 ended with its contact (M1.c1). It now runs 0.05 um past each end.
  - With the bleeds' gates turned to the top, the n-well hole around each PMOS cell kept its
    old shape and left 0.19 um slivers (NW.a, NW.b). The hole follows the gate side.
  - A ``make`` whose Magic DRC failed left a GDS without EXTBlock, which signoff then read
    (as F25). Only a ``make layout`` that passes gives a GDS for LVS.
  - The core's script deletes every GDS in build/layout, so the post-amplifier's cells live in
    build/layout/postamp and ``make`` draws it after the core.

F37. Filtered rail for the drains did not help
  Referred to the vdd pin, psr was -9.7 dB at ff_cold near 3.7 GHz (design review R4-1). RD, RB,
  RB1 and RR of both halves were fed from a 2 Ohm, 40 pF rail (a harness on the extracted core
  of 03ef194), and ff_cold stayed at -9.9 dB. With the post-amplifier on a quiet supply the
  same deck gave -16 dB, so the residue enters d_sig through the pair's Cgd from the cascodes,
  whose gates sit on vdd. That led to CV (F38).

F38. A larger MIM return overshoots in the mid band
  CR at 5.8 pF gave -12.2 dB at ff_cold but -7.8 dB at ss_cold near 1.5 GHz, because the MIM
  and d_sig's MOS capacitance go to opposite corners. The return is now the gate of MR, an NMOS
  of 453 um by 1 um (5.3 pF, +5% at ff and -3.6% at ss), which tracks d_sig, and every corner sat
  at -12.0 to -12.3 dB. CV (0.36 pF from d_ref to vdd) gives d_ref what the pair's Cgd brings
  d_sig, which took every corner to -17.9 dB or lower with the older post-amplifier
  (``signoff sim ... psr``, extracted core).

F39. Drains against the pair's saturation
  ss_hot and ffhl differ only in the MOS corner, so lifting the drains at ffhl by RS and G lifts
  them at ss_hot by about two thirds as much, and the older post-amplifier's pair kept only
  7.5 mV of vds - vdsat at ss_hot (-4.9 mV in the worst of 30 samples). The re-sized
  post-amplifier's cascodes at L 0.16 um give it back: 24.0 mV nominal and 19.8 mV in the worst
  of 30 samples at ss_hot, both blocks extracted (``signoff sim signoff/didtia.toml op --corner
  ss_hot`` on 80bc533 with the layouts of the later commits).

F40. Wider M1 for x rejected
  M1 at 150 um gave x of 5.60 at ss_hot, but the bandwidth fell from 2.331 to 2.215 GHz at
  ss_hot and from 2.259 to 2.134 GHz at ffhl, and noise rose by 0.3 pA/rtHz (ac, noise,
  extracted core). RS 17% longer and G 40 mV higher give x of 5.59 at ss_hot with no loss.

F41. Supply rejection tuned on the extracted core
  The schematic core gives only -13.8 dB at tt and -12.9 dB at ff_cold, because the tune counts
  on d_sig's extracted wiring. psr is only judged with the core extracted.

F42. MR renumbers the mismatch draws
  Adding MR changed the order of the mismatch draws of every device after it, so the 30 samples
  of offset_light before and after are not the same parts (5.1 to 6.9 mV at tt). The
  headroom-only commit 7a2f6ea, which adds no device, gives 5.11 mV, sample for sample as
  before. Any added device moves every later draw, so mismatch rows are compared by their
  statistics, not sample by sample.

F43. Supply rejection short of the -20 dB aim
  The psr row (at most -12 dB) holds at every corner and crossing, but the aim of -20 dB is
  missed. Three attempts, each psr on the extracted core:

  - RD, RB, RB1 and RR fed from a filtered rail of 2 Ohm and 40 pF: -9.9 dB at ff_cold (F37).
  - The ripple return as MR's gate alone: -12.0 to -12.3 dB at every corner (F38).
  - MR with CV, as built: -17.9 dB worst with the older post-amplifier. With the re-sized
    post-amplifier drawn, -15.4 dB at sshc and -15.6 dB at ss_hot. An extra 60 to 200 fF
    beside CV made ss_hot and sshc worse (-14.9 to -11.4 dB), and 60 to 120 fF less made them
    no better (-14.6 to -15.7 dB), so CV stays at 0.36 pF (scripts/sim.tcl on a copy of the psr
    deck with an ideal capacitor beside CV, both blocks extracted).

  The residue is split between 1.2 to 1.6 GHz, spread over the corners, and 3 to 5 GHz.

F44. Undegenerated bleeds no longer caught (fault listed as a miss)
  The planted fault ``tests/faults/bleed_undegenerated.patch`` leaves the bleeds' degeneration
  out of the schematic and the layout. With the older core it read 18.31 pA/rtHz at ss_hot
  against row noise_margin's 18 and was caught. The core's longer RS (R4-3) took 0.4 pA/rtHz
  off every figure, and the same patch now reads 17.86 pA/rtHz (``signoff sim
  signoff/didtia.toml noise --corner ss_hot`` on a patched copy of 47f840b), so the row passes
  it. The first CI run with the fault also showed that the patch left the bleed_p and bleed_n
  labels on a wire that it joins to vdd, which xschem refused as a short (exit 10), so the
  build failed instead of the row. The patch now removes the labels too. The fault stays in
  and is listed on ``signoff/pending``, since the design is not made noisier to catch it.

F45. Quiet rail alone against the old reference filter
  RB and RB1 of both halves moved to a rail vq, filtered from vdd by RQ and the gate of MQ.
  With 2.4 Ohm and 67 pF, psr at 0.3 pF read -7.2 dB at ss_hot and -5.2 dB at sshc; with 5 Ohm
  and about 90 pF, -5.9 and -4.1 dB (schematic core, extracted post-amplifier, copies of the
  psr deck with the photodiode as a parameter). The old filter had been balanced against the
  flat -17 dB of ripple at X and the photodiode's path, which the rail removed. Fixed by
  re-deriving the filter (F47).

F46. Retuning CG alone
  A smaller CG gave -9.8 dB (ss_hot) and -7.5 dB (sshc) at 0.3 pF, and no CG -11.3 and -9.3 dB.
  d_ref took too much ripple near 0.4 to 0.7 GHz and too little near 2 GHz. Left for F47.

F47. Reference filter without RG
  Refitting CG, CV, CF, RR and MR together reached -16.1 dB at 0.3 pF at best, limited near
  0.2 GHz, where d_ref carried more ripple than d_sig. With X quiet, d_sig's share of the
  ripple rises from about 0.91 to 1 above the rail's pole, and fixed capacitances to vss, vdd
  and ripple cannot follow that rise. RG (1.2 kOhm) in series with CG takes CG out of d_ref
  above about 0.3 GHz. With it, psr at 0.3 pF is -17.4 dB or lower at every corner and
  crossing on the schematic core, and the spread from 0.3 to 1.0 pF shrank from about 14 dB to
  3 to 11 dB (the runs are named in ``design.rst``).

F48. Fault cv_missing on the schematic core
  With the new filter, CV left out reads -12.2 to -15.6 dB at the four corners on the schematic
  core, so row psr would pass it there. Whether the row fails is judged on the redrawn core
  (``signoff/didtia.toml``, fault cv_missing).

F49. Range units switched at the gate
  A transmission gate from b to MBR's gate, with a shunt to vss, would add about 7 fF at X, but
  b sits near 0.62 V, where both devices of the gate are weak at ss_cold, and the gate's
  resistance adds its thermal noise through MBR's gm. Keeping that under MBR's own noise asks
  for about 60 Ohm, and switches of that size load b more through their junctions than MBR
  does. Dropped by analysis.

F50. Range units with a coupling capacitor of their own
  MBR's gate fed by its own capacitor from X (or from b) and held at vss in range low leaves
  nearly the whole off-state gate capacitance (about 0.8 fF/um) at X in series with the
  coupling capacitor, which is worse than MBR directly on b. Dropped.

F51. Strong pull-ups on the range units
  Pull-ups of 0.5 um at 0.13 um held MBR's source and drain hard at vdd in range low and gave
  38 fF at b for an 80 um MBR. Weak pull-ups (0.15 um by 2 um) only turn the channel off and
  leave both nodes floating, and b then sees about 0.55 fF/um. Kept.

F52. Wider range units
  MBR of 56 um with 60 um switches gave 32 fF at b and 23.12 pA/rtHz at 1.0 pF (ss_hot), and
  MBR of 96 um with 100 um switches 54 fF at b, 11.6 mA at ss_hot and only 22.94 pA/rtHz: MBR's
  own gate capacitance in range high weakens Cb's coupling and loads X, which cancels most of
  the added gm. MBR of 48 um (24 of MB's fingers) then added 27.1 fF at b, about 20 fF at X,
  at the edge of the 20 fF allowed in the normal range, and 20 fingers (40 um) were kept:
  22.8 fF at b, about 17 fF at X, and 23.3 pA/rtHz at 1.0 pF at ss_hot (schematic core,
  extracted post-amplifier, ``scripts/sim.tcl noise`` on 14ed101 with range=1 and cpd=1.0p).

F53. Reference filter tuned on the schematic core
  With the core redrawn (rail, range units, the filter of F47), psr on the extracted core was
  -12.5 dB at 0.3 pF and -11.0 dB at 1.0 pF at ss_hot, and -10.9 dB at 1.0 pF at ffhl,
  peaking near 2.2 to 2.5 GHz, against about -23 dB at 0.3 pF on the schematic. The drawn
  d_ref carries 76 fF of wiring and the ripple node 224 fF, against 37.5 fF on d_sig. An ideal
  capacitor from d_ref to vdd made it worse (+0.2 to +0.4 dB for 40 fF), and 150 fF less CV
  lost 2 dB at 1.0 pF, while a capacitor from d_ref to vss helped: 180 fF gave -13.8 dB or
  lower in both ranges at every corner and crossing, and 280 fF favoured 1.0 pF but left
  -12.1 dB at 0.3 pF at sshc (copies of the psr deck with ideal capacitors at xdut.d_ref, on
  2ff9b61). CH, a MIM of 0.17 pF with its top plate on d_ref, was drawn beside CV, and psr is
  -14.0 dB or lower (``signoff sim ... psr`` at the six corners in both ranges on bb19194).

F54. Drawing the redrawn core
  Four layout failures were met and fixed on the way. The kit's PMOS generator at 0.15 um
  width puts its gate strap 0.12 um from the drain contact (M1.b) and leaves small metal pads,
  so MPD and MPS get a hand-drawn poly contact in the middle of their 2 um gate. The row procs
  drew no Via1 on 0.5 um rppd strips, whose generator adds none under 1 um, which left RB1's
  and RB2's taps open (72 M1.d errors); ``draw_tap`` now adds it. TopMetal1 L-joints that
  started at a riser's centre left a notch (TM1.a), and grown channels moved the x tab off
  Cb's top plate; both were redrawn.

F55. Transimpedance at the low supply with typical and fast passives
  At ff, 1.08 V, 85 C with bcs resistors the front end gives 54.90 dBOhm (55.38 at -20 C, 55.95
  at tt, 1.08 V, 85 C), and 54.83 in range high, against 56, while CI's corners had paired
  1.08 V only with wcs resistors. Two effects add. The tail MT sits at d_sig less VGS of M1, so
  its current falls from 74 to 66 times ib_post between 1.32 and 1.08 V (the post-amplifier's
  gain falls from 9.80 to 8.54 dB at tt), and the gain follows rppd through RD and RL (-1.2 dB
  at bcs). At 1.08 V the output common mode sits 4.8 mV above row op_output_cm and the lower
  drain 5.6 mV above row op_drain, so neither RL nor RD can take more drop, and the
  post-amplifier's gain there is about 0.31 V times gm over the current in RL. The corners are
  in ``signoff/crossings.toml`` as ffhl_bcs, ffcl_bcs and tthl, and these figures are from
  ``signoff run signoff/crossings.toml`` on 3a48567, both blocks extracted. Attempts, the first
  three with the schematic post-amplifier and the extracted core on copies of the ac, psr and
  noise decks:

  - Bleeds on the cascode nodes drain_p and drain_n instead of the outputs, with the tail at
    162 units, 72 bleed units and RL of 3.2 um: 57.1 dBOhm at ffhl_bcs, the bleeds 15 to 30 mV
    inside saturation and 0.7 pA/rtHz less noise, but psr rose from -15.0 to -9.1 dB at
    ss_hot. About 3 dB of that is the higher gain, and the rest is the ripple at the cascodes'
    sources, now at 0.4 mA, reaching d_sig and d_ref through the pair's Cgd, which the
    reference filter does not match (a capacitor on d_ref or d_sig in the post-amplifier made
    it worse). Bleeding a third of the pair's current there still gave -12.2 dB.
  - A replica-biased tail (a flipped follower with 1 um copies of M1 and M2 on d_sig and
    d_ref and two MT units) held the tail within 7% from 1.08 to 1.32 V at tt, of which
    ib_post's own change is 5%. It raised the tail most at ss_hot, where the old mirror
    starved, so the output common mode there became the limit. With the common mode at
    0.775 V or more at every corner it gave 55.8 dBOhm at ffhl_bcs, against 56.1 for the plain
    mirror with 0.770 V.
  - Bleeds kept on the outputs but wider (57 units), with RL of 3.1 um and the tail at 150
    units: 55.5 dBOhm at ffhl_bcs, with the bleeds 8 mV into triode there.
  - Drawn and extracted: the tail at 150 units, cascodes of 80 um, bleeds of 50 units at 44 Ohm
    of degeneration, RL of 225 Ohm, 11 steering units and CX of 9.5 um. ``.ci/run`` on a clean
    clone of commit 4d29de5 gave 56.10 dBOhm at ffhl_bcs (56.03 in range high at 1.0 pF), but
    op_output_cm read 0.7708 V there, range_bw_1p0 1.754 GHz at ffhl, range_noise_1p0
    24.9995 pA/rtHz at ffhl_bcs and dc_zt_margin -1.1973 dB, and the steering reached less than
    80 mV at ss_cold, so rows steer_gain and corr_window gave no value. A twelfth steering unit
    needs two more bleed units for the common mode, which took range high under 56 dBOhm at
    ffhl_bcs, and 14 cross-pair sinks in place of 16 lost the same (55.98).

  The circuit stays as it was. The post-amplifier's sizes cannot buy the gain at ffhl_bcs
  without taking the common mode, the band in range high, the noise and the steering range to
  their limits at once, and the rows stay on ``signoff/pending``. A bias whose gm follows
  1/rppd would not help by itself, since at 1.08 V the gain is set by the drop that the output
  common mode leaves. What would help is more drop there, for example a limiting-amplifier
  input that takes a lower common mode than the 0.75 V behind row op_output_cm, which was not
  tried.

F56. CI past its budget
  ``.ci/run`` on a clean clone of 3a48567 took 2623 s and 315 CPU minutes, against 30 minutes
  and 160. Timed by the files of its run folders, ``signoff run`` on 7bce24b gave 117 CPU
  minutes to the testmode bench (29 minutes a corner), 44 to the eye (eight runs), 33 to the
  hold bench's 90 mismatch runs and about 25 to the start-up runs with their faults. The
  testmode bench's pacing source put four breakpoints in every 0.5 ns of each burst, and
  ngspice shortens the step after each breakpoint, so the 1.37 us of bursts took about 50,000
  steps. Pacing only the first 40 ns of each burst, or one breakpoint a nanosecond (steps up to
  0.4 ns), or clock edges of 300 ps ended in 'timestep too small' at node vdd on a rising clock
  edge at two or more corners, as in F8. Four breakpoints in the 0.5 ns ahead of each rising
  edge passed at the four corners in about 5.5 minutes a corner, with dc_zt within 0.002 dB,
  the release kick within 0.002 mV and test_exit within 0.002 mV of the old deck. A 20 us step
  ceiling in its hold moved test_exit at ss_hot from 0.019 to 0.055 mV, so that ceiling stays
  at 2 us. The other decks got longer ceilings where their figures stayed put: the eye 20 ps
  for 5 (eye ratio within 0.4%), the hold bench 20 us for 2 (drift within 0.2 uV at ss_hot,
  kick unchanged), the overload 0.5 ns for 0.2 (1 ns read 1.3% low at ss_hot) and the start-up
  100 ns for 50 (200 ns stopped the fault runs without the start-up leg at tt and ff_cold with
  'timestep too small'). These were run on copies of the signoff decks of 7bce24b, both blocks
  extracted, one corner or four at a time. ``.ci/run`` on a clean clone of 7674e9e with an empty HOME then took
  1304 s and 146 CPU minutes on 8 cores, and ended as before (SIGNOFF OPEN for didtia and
  crossings with only the items of ``signoff/pending`` open, SIGNOFF PASS for postamp and
  rgc_core). The same on a clean clone of b4a4c10, whose benches give the same figures (the
  testmode bench at tt agreed to 1e-5 relative), took 1519 s and 172 CPU minutes, with each
  bench but supply 12 to 40% slower than in the run before. The machine's speed moved between
  the runs, so the 160 CPU minutes were met in one and missed in the other.

F57. N+ active out of a substrate tie's reach
  Read part by part, as LU.b's text has it, four places of the drawn blocks were more than
  20 um from a substrate tie: postamp's M1C pair (21.95 um) and the middle of MT's tail row
  (20.1 um), and rgc_core's outer MQ units of the MR row (20.2 um) and the MQ units of the
  rq_low row (23.25 um). The kit's KLayout deck passed them, because it flags only a shape that
  no part of the grown ties touches. The fix adds p-ties beside M1C, splits the tail row's MT
  around one, and puts one at each end of the MR row and between each rq_low MQ unit and RQ;
  the worst reach is now 17.68 and 18.99 um, and ``layout/tie_reach.py`` fails ``make layout``
  over 20 um (commit 6399ad4).

F58. Start-up run without its leg stopped at ff_cold
  With the ties of F57 in both blocks, ``.ci/run`` on a clean clone of 424bca3 failed the
  faults no_startup and no_startup_leg: the start-up deck with the leg left out stopped at
  ff_cold with ramp_us=1 with 'timestep too small' at node pd, 10.7 us into the run, as the
  bias crept up from leakage, so the run gave no value. The deck at ngspice's default reltol
  had passed with the wiring before. With reltol=1e-4 all 16 runs of the deck, with and
  without the leg, end at the four corners; copies of that CI run's decks gave delays within
  0.015 us of the old deck with the leg and 10.0 us at ff_cold without it, and took 235 CPU
  seconds for the eight runs with the leg against 198.
