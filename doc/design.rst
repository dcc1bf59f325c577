Design
======

This note describes the circuit as it is drawn in ``xschem/`` and ``layout/``, and where it
departs from the plan that was reviewed. Figures are from the schematic and name the run that made them.

Input stage
-----------

Each RGC half (``rgc``) has the common-gate device M1 (120 um, 0.13 um, about 1.25 mA at tt),
the auxiliary device MB (24 replica fingers of 2 um, about 1.2 mA) with RB of about 0.6 kOhm,
RD of about 260 Ohm and RS of about 400 Ohm. The rppd divider RB1 and RB2 (5.7 and 46 kOhm, from vq)
sets G at about 0.87 of the rail, Cc (3.75 pF, bottom plate on G) couples A to G, and Cb
(1 pF) couples X to MB's gate, which an rppd of 29 kOhm biases from a replica of 16 of MB's
fingers in ``bias``. The couplings sit near 8 and 5.5 MHz, so the shelf settles within about
0.3 us.

G and RS were raised together so that X at ss_cold and the drains at ffhl both keep 20 mV from
their bounds (design review R4-3, R5-2). A higher G alone would have lowered the drains at
ffhl by RD/RS of the step, while the longer RS takes about 5% off M1's current and raises both.
X is 0.339 V at ss_cold and the lower drain 0.777 V at ffhl, and x = VX (gm/ID)(1 + gmb/gm) is
5.59 at ss_hot, not the 10 of the plan (``signoff sim signoff/didtia.toml op``, and
``signoff/crossings.toml`` for ffhl, both blocks extracted, on commit 1bdfe69). See F1 and F40 in ``failures.rst``.

``rgc_core`` holds the signal half, the dummy half, a quiet rail vq for both halves and the
reference filter.

RB and RB1 of both halves hang from vq, which RQ (about 5 Ohm of rppd) feeds from vdd and the
gate of MQ (an NMOS of 3950 um by 2 um, about 90 pF) holds to vss. The rail's pole sits near
0.35 GHz, so A and G no longer follow the supply in the band. Without it, X carried about
-17 dB of the pin's ripple from 20 MHz to 1 GHz in both halves, and the signal half drew it
through the photodiode into d_sig, so psr depended on the photodiode (design review R6-1). X
now carries -28 to -31 dB at 1 GHz. One rail serves both halves, because a rail for each half
gave the same psr within 0.01 dB and would let the two ripples differ by the rails' own
mismatch. vq drops 11 to 12.5 mV at 2.45 mA, which takes about 8 mV off A's headroom. RB1 is
shorter (5.7 kOhm) so that G, X and the drains sit where they did on vdd. In range high the
rail will carry about 4.8 mA, and RQ will drop about 24 mV.

The filter makes d_ref take the supply as d_sig does:

- CG (0.35 pF, bottom plate on d_ref) in series with RG (1.2 kOhm) to vss, and CF (4.1 pF)
  from d_ref to the node ripple set the reference's pole near 130 MHz with RD. With a quiet X,
  d_sig keeps more of the ripple above the rail's pole, and RG lets CG drop out of d_ref
  there, so the reference's share of the ripple rises with d_sig's;
- RR (about 7 Ohm, drawn at RD's length) feeds ripple from vdd, and the gate of MR (an NMOS of
  515 um by 1 um, about 6 pF) holds it to vss, so ripple rolls off with RD and d_sig's own MOS
  capacitance and follows it over the corners, where a MIM would go the other way (F38);
- CV (0.43 pF) from d_ref to vdd gives d_ref what the post-amplifier pair's Cgd brings d_sig
  from the cascodes, whose gates sit on vdd (F37).

CG, RG, CV, CF, RR and MR were fitted together at ss_hot, sshc and ff_cold with photodiodes of
0.3 and 1.0 pF, with the schematic core. Referred to the vdd pin, psr is then -17.4 dB or lower
at 0.3 pF at every corner and crossing, and -12.7 dB or lower at 1.0 pF:

.. list-table:: psr in dB, schematic core, before and after the rail
   :header-rows: 1

   * - Corner
     - 0.3 pF before
     - 0.3 pF after
     - 0.6 pF before
     - 0.6 pF after
     - 1.0 pF before
     - 1.0 pF after
   * - tt
     - -17.3
     - -19.9
     - -7.9
     - -17.6
     - -2.9
     - -14.0
   * - ss_cold
     - -16.3
     - -18.5
     - -8.1
     - -18.7
     - -2.9
     - -15.4
   * - ss_hot
     - -17.5
     - -23.4
     - -8.0
     - -16.9
     - -3.1
     - -13.8
   * - ff_cold
     - -16.3
     - -17.7
     - -8.0
     - -18.3
     - -3.1
     - -14.6
   * - ffhl
     - -17.7
     - -24.0
     - -8.1
     - -16.3
     - -3.0
     - -12.7
   * - sshc
     - -16.5
     - -17.4
     - -7.8
     - -18.7
     - -2.9
     - -15.5

The figures are from the psr bench with its photodiode's capacitance made a parameter on a
copy of the deck (``signoff sim ... --schematic``, commit 6a6b52c before, the rail's commit
after). The schematic carries no wire load, and the tune counts on d_sig's wiring (F41). On the
redrawn core d_ref carries 76 fF of wiring against d_sig's 37.5 fF, and psr fell to -11.0 dB
at 1.0 pF (F53), so CH (0.17 pF, top plate on d_ref) takes d_ref's excess share of the ripple
near 2.3 GHz to vss. The core is drawn in common centroid (``layout.rst``), and every signoff
bench simulates it extracted. With both blocks extracted psr is:

.. list-table:: psr in dB, both blocks extracted, 0.3 pF in range low, 0.6 and 1.0 pF in range high
   :header-rows: 1

   * - Corner
     - 0.3 pF
     - 0.6 pF
     - 1.0 pF
   * - tt
     - -15.1
     - -15.8
     - -14.6
   * - ss_cold
     - -14.6
     - -15.2
     - -14.8
   * - ss_hot
     - -14.6
     - -14.9
     - -13.8
   * - ff_cold
     - -15.3
     - -17.2
     - -16.1
   * - ffhl
     - -15.6
     - -15.8
     - -13.9
   * - sshc
     - -14.1
     - -15.2
     - -15.0

These are from ``signoff sim signoff/didtia.toml psr`` (and ``signoff/crossings.toml`` for ffhl
and sshc) at every corner, on commit 050583a (MQ in 99 fingers of 40 um, drawn back in 395 fingers of 10 um on bad8ad2). Before the rail, the same benches on the drawn
core gave -15.4 dB at 0.3 pF, -6.2 dB at 0.6 pF and -2.1 dB at 1.0 pF at the worst of five
corners (design review R6-1), so the normal range gives up about 1.3 dB at its worst corner
for a psr that no longer rests on the photodiode. The -20 dB aim is missed in both ranges.

Second photodiode range
-----------------------

The static input ``range`` selects a photodiode of 0.6 to 1.0 pF. Its band is set by the
photodiode's own series resistance (50 Ohm against about 10 Ohm of input resistance), so the
range does not aim at 2.0 GHz at 1.0 pF but at 1.75 GHz, 0.7 of the bit rate of 2.5 Gb/s
(design review R5-3). At 1.0 pF most of the noise was MB's voltage noise times the input
capacitance, which falls only with the auxiliary amplifier's gm, so range high adds gm there.

Each half carries the same range devices in ``rgc``:

- MBR, 20 of MB's 2 um fingers (40 um), gate on b, so that it takes MB's bias from the replica
  through RBB and the signal through Cb;
- MSR and MDR (40 um each), NMOS switches from MBR's source to vss and from its drain to A,
  gated by range;
- MPS and MPD (0.15 by 2 um), weak PMOS pull-ups that lift MBR's source and drain to vdd in
  range low. MBR's channel is then off and both nodes float, so b sees about 23 fF and X about
  17 fF more than without the range (F49 to F52). Without them the floating nodes settle near
  ground and leave the channel inverted;
- MPR (PMOS, 40 um) at the rail end and RBR (about 0.54 kOhm), the load leg from vq to A,
  gated by range_n. RBR is a little shorter than RB would ask, so that A rises in range high by
  about MDR's drop and MBR keeps MB's margin.

One inverter (MIP, MIN) in ``rgc_core`` makes range_n. M1, RD, RS and the divider are not
switched, so X, d_sig and d_ref keep their DC current in both ranges, and no switch sits at X or
d. MBR was kept at 40 um rather than 48 um, which would have put about 20 fF at X (F52).
Wider units gain little, because their own gate capacitance weakens Cb's coupling and loads X.

.. list-table:: Range high at ss_hot, the worst corner for band and noise
   :header-rows: 1

   * - Figure
     - Schematic core
     - Both blocks extracted
   * - bw at 1.0 pF (at least 1.75 GHz)
     - 1.98 GHz
     - 1.85 GHz
   * - bw at 0.6 pF (at least 2.0 GHz), peaking
     - 2.32 GHz, 0.43 dB
     - 2.17 GHz
   * - noise at 1.0 pF (at most 25 pA/rtHz)
     - 23.3 pA/rtHz
     - 24.4 pA/rtHz
   * - zt_100m at 1.0 pF
     - 57.1 dBOhm
     - 57.1 dBOhm

The schematic column is from ``scripts/sim.tcl`` with the post-amplifier extracted on 14ed101,
and the extracted one from ``signoff sim signoff/didtia.toml ac`` and ``noise`` on ee3cc7a.
Without the range units, noise at 1.0 pF was 25.4 pA/rtHz extracted (6a6b52c). The CI run named
in the README gives every corner and crossing.

A toggle of range moves A and MB's current at once, and the loop, which crosses over at
116 kHz or more, takes the step at the output back within the mode bench's 1 mV well inside
20 us (row range_change).

Post-amplifier
--------------

The plan's resistively loaded pair did not leave the band (F2), and the noise budget needed
the bleeds quieter (design review R4-2), so ``postamp`` now has:

- an NMOS pair of 84 um in six fingers at about 1.6 mA a side, under NMOS cascodes of 64 um at
  0.16 um whose gates sit on vdd, which leave the pair 24 mV of vds - vdsat at ss_hot;
- rppd loads RL of about 205 Ohm;
- PMOS bleeds of 38 units of 2 um at 0.13 um, about 0.8 mA a side past the loads, degenerated
  by RPP and RPN (about 66 Ohm), with their reference MPD degenerated by RPD at 20 times that,
  so that RL can be lower at the same output common mode and the bleeds' noise falls;
- a tail of 132 units of 8 um;
- a cross-coupled NMOS pair with 16 separate sink units and a 127 fF cmim between its sources,
  which puts a negative capacitance on the outputs at high frequency and none at DC;
- the degenerated steering pair (30 um, 13 sink units each) on the same loads, whose gates are
  corr and cref, with a steering gain of 0.5.

The bleeds keep only 4 mV of |vds| - |vdsat| at ss_hot and ffhl, since their degeneration
takes part of the 0.29 V between vdd and the output common mode (F35). The post-amplifier is
drawn (``layout/postamp.tcl``) and simulated extracted in every bench.

Noise
-----

The input-referred noise at ss_hot is 17.27 pA/rtHz with both blocks extracted and
16.64 pA/rtHz with every block schematic (``signoff sim signoff/didtia.toml noise --corner
ss_hot``, with and without ``--schematic``, on commits 1bdfe69 and 87c4330, whose circuits are
the same).
The extracted netlists renumber their devices, so the terms below are from the schematic run,
averaged over 10 MHz to 2.5 GHz and summed in power. Every term above 1 pA/rtHz is listed.

.. list-table::
   :header-rows: 1

   * - Block
     - Terms (pA/rtHz)
     - Block total
   * - Signal half of the core
     - RD 8.70, RS 6.76, MB 4.01, M1 2.66, RB 1.70, RBB 1.50
     - 12.2
   * - Dummy half and reference filter
     - RD 2.61, RS 2.01, RBB 1.19, RR 1.12
     - 3.8
   * - Post-amplifier
     - pair 4.46 and 4.28, bleeds 2.95 each, RL 2.92 and 2.91, cross-pair sinks 2.08 and
       2.05, bleed degeneration 1.98 and 1.97, steering pair 1.80 and 1.76, steering
       degeneration 1.66, cross pair 1.53 and 1.49
     - 10.2
   * - Photodiode series resistance
     - 2.71
     - 2.7
   * - Bias, offset loop, test DAC and the bench's load
     - each under 0.4
     - 0.6

With their degeneration the two bleeds add 5.0 pA/rtHz together with their resistors, against
8.4 before. Extracted, the core gives 13.1 and the post-amplifier 10.9 pA/rtHz at
ss_hot.

Offset loop
-----------

``offset_loop`` senses outp and outn through 51 kOhm and 1 pF, and a two-stage Miller OTA
drives corr through the hold switch onto a 20 pF cmim. cref comes from an rppd divider at
0.70 vdd (1.6 uA) through a twin switch onto a twin 20 pF cmim, so that gate leakage in hold
moves corr and cref alike. Both hold capacitors return to vdd, so corr and cref take supply
ripple alike above the loop's crossover. In hold the OTA follows 4 um2 buffers of corr and of
its own output, so no large gate sits on corr, and the open switch sees only the buffers'
offset. That offset and the OTA's own one are what corr steps by at release (F17).

Test DAC and bias
-----------------

``test_dac`` has seven cascoded 8 uA units in groups of 1, 2 and 4 (code0 to code2), steered
to inp or dumped to vdd, and a matched replica of the same units whose output is the test
port itest. The tester holds itest at the operating X voltage and measures the current there
at codes 1 and 6. ``bias`` is a beta multiplier with an rppd, whose left device has a shorter
channel than the right one to flatten its current over temperature, with a start-up leg that
turns off once the core runs, and PMOS mirrors to every block. MB's gate bias comes from a
replica of 16 of MB's own fingers in four stacks of four, fed 41 uA, so its mismatch is a
quarter of one finger's.

Sequencer
---------

``rtl/sequencer.sv`` takes one command a clock from the tester. Every flop is cleared
asynchronously while rst_n or test_en is low, and test_en is synchronised before commands are
accepted. Yosys maps it to 95 cells of sg13g2_stdcell, and the gate netlist runs on
transistors in the testmode bench.

.. list-table::
   :header-rows: 1

   * - Command
     - cmd
     - Action
   * - HOLD
     - 00
     - hold rises, then dac_on with code 0 on the next clock, where a STEP or RELEASE is
       taken as if held
   * - STEP
     - 01
     - code rises by one, up to 7, only while held
   * - RELEASE
     - 10
     - dac_on and code fall at once, hold 16 clocks later
   * - CLEAR
     - 11
     - code returns to 0, hold stays

ready is high while held, once 256 clocks have passed since HOLD and 15 since the last STEP
or CLEAR. The long wait covers the settling of the DAC's gated bias after dac_on rises
(design review L6).
