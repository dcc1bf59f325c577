Layout
======

Two blocks are drawn: the core ``rgc_core`` and the post-amplifier ``postamp``. Both scripts
source ``layout/draw.tcl``, which holds the shapes, vias, port labels, the device cells
from the kit's generators and the rows with their channel router. Every signoff bench simulates both blocks extracted, with
capacitance only.

rgc_core
--------

``rgc_core`` is drawn by ``layout/rgc_core.tcl`` on the row procs of ``draw.tcl``, as the
post-amplifier is. The sizes sit in one dict at the top of the script, followed by the unit
order of the matched rows and the plate nets of the MIMs. Rows are listed from the bottom,
the channel router runs Metal3 buses between them and joins a net's buses with Metal4
jumpers, and the script draws by hand only what the rows cannot hold: the MIMs and their
risers, the n-wells and the two weak pull-ups of each half. ``make layout`` writes
``build/layout/rgc_core.gds``, and ``layout/extblock.py`` then adds EXTBlock over each rppd.
``layout/tie_reach.py`` then measures how far each part of the N+ active in p-well lies from
a substrate tie, and ``make`` deletes a GDS where that is over LU.b's 20 um. The kit's
KLayout deck reads LU.b shape by shape and passes a long device that only touches the grown
ties, so it does not find such a part. Both blocks go through the same steps.

.. image:: rgc_core.png

``doc/rgc_core.png`` is made by ``make layout-png`` (``layout/png.py``) from the GDS.

Floorplan
~~~~~~~~~

The signal rows sit at the bottom of one substrate ring and the quiet rail above them, so
that MQ and RQ stay away from X, A, G, b and d_sig. Bottom to top:

* load: RBB of each half as nine strips, RB, RBR, and the two MPR in an n-well on vq
* aux: MIN, MIP and the pull-ups MPD and MPS of the signal half (n-well on vdd), MSR and
  MDR of the signal half, MB with MBR, then MDR, MSR and the pull-ups of the dummy half
* RS, M1 and RD as before, x below M1, g and d above it
* bias: RB2 as eight strips, RB1, and RG on the right
* mr: MR (two units of 12 fingers) between four MQ units
* rr: RR as ten strips of 14.6 um
* rq_low and rq_high: RQ as fourteen strips of 14 um, with two MQ units beside the lower row
* five rows of MQ, six units of 11 fingers each (10 in the last unit)

b leaves MB's row downwards, and RBB's b end is the strip next to it, so b carries no long
wire. Cb of each half sits beside the aux row on its own side, with x reached on TopMetal1
from a lane next to the array and b on Metal5 from the lane outside it. The two Cc sit below
the ring: a drops to the top plate on TopMetal1, and g crosses the array on TopMetal1 to a
Metal5 tab of the bottom plate. CG, CF, CV and CH sit side by side over the rail rows, CF in
the middle. d_ref rises on TopMetal1 into CF and runs under the MIMs to the top plates of CV
and CH and, through a TopVia1, to CG's bottom plate. ripple reaches CF's bottom plate from a
lane between CG and CF, vdd reaches CV's from a lane on its right, vss reaches CH's from a lane
on its right, and cg reaches CG from a lane on its left. CH was added after the first
extraction (``failures.rst``, F53) and fits inside the same outline.

MPD and MPS are 0.15 um wide, too narrow for the generator's gate strap, whose Metal1 then
sits 0.12 um from the drain contact. The script places them without gate contacts in a space
of the aux row and draws a poly contact in the middle of the 2 um gate. Both n-wells are
painted in the top cell around their units and left out over the devices' own cells.

Substrate ties sit between the MQ units, at both ends of the MR row and beside MR, between
the rq_low row's MQ units and RQ, at both ends of M1's row and between the groups of the aux
row. Every part of the N+ active is within 18.99 um of a tie, at the middle of M1's row
(``layout/tie_reach.py`` in ``make layout`` on commit 6399ad4; LU.b allows 20 um).

The cell is 175 um by 269 um (47 100 um2, against 15 677 um2 before the quiet rail and the
range devices). MQ and its ties take about 14 000 um2.

Matching
~~~~~~~~

* M1 of the two halves is four units of six fingers, ABAB-BABA, with a two-finger dummy and a
  substrate tie at each end.
* MB and MBR share one row with a dummy at each end: MB as two units of 12 fingers and MBR as
  two units of 10 fingers a half, in the order MB_sig MBR_sig MB_ref MBR_ref and its mirror, so
  all four centroids fall on the row's middle.
* MDR and MSR stand beside the MB row at the end of their own half, and the load legs (RB,
  RBR, MPR) and RBB of the two halves are drawn as mirror images about the middle.
* RD and RS are two units of 2 um a half in the order ABBA. RB1 and RB2 of the two halves are
  mirror images in the bias row.
* RR and RQ have RD's length, so they track RD over process.

Plates
~~~~~~

Each MIM's top plate (TopMetal1) and bottom plate (Metal5) are wired as in the schematic,
because LVS holds the top plate to the first terminal.

=====  =========  ============
MIM    Top plate  Bottom plate
=====  =========  ============
Cc     a          g
Cb     x          b
CG     cg (RG)    d_ref
CV     d_ref      vdd
CF     d_ref      ripple
CH     d_ref      vss
=====  =========  ============

CF, CG and CV lie over the rail rows. Their bottom plates shield d_ref from the rail's wires,
and the couplings that remain (ripple to vq 33 fF, d_ref to vq 3 fF) are small against
MQ's 90 pF and CF's 4.1 pF.

Ports and parasitics
~~~~~~~~~~~~~~~~~~~~

Every port is labelled on a Metal3 bus in the top cell: vdd (RD's), vss (below the first MQ
row), inp (x_sig under M1), d_sig and d_ref (above M1), vbmb (RBB's ends) and range (the
range switches' gates).

The signal half's buses keep 1.2 um from their neighbours on both sides. The extracted
wiring capacitance of the nodes that set the band, against the layout before the range
devices (``signoff extract``):

======  =======  ======  =================================================================
Node    Before   Now     Note
======  =======  ======  =================================================================
inp     45.9 fF  45.9    23 fF of it to d_sig, between M1's source and drain columns
b       37.0     40.8    9.4 fF to a and 7.2 fF to sr inside the shared MB and MBR row
a       41.3     50.7    7.6 fF to dr, the columns of MBR and MDR
g       56.6     55.3
d_sig   41.1     37.5
d_ref   63.1     76.0    TopMetal1 riser to CF, CG and CV
======  =======  ======  =================================================================

b's wiring grew by 3.8 fF, which counts as about 2.8 fF at X on top of the range devices' own
17 fF. RBB's b end now sits next to MB's row, which took back most of what the MBR taps added.

Results
~~~~~~~

The figures below are from commit ee3cc7a, both drawn blocks extracted, with the offset loop,
the test DAC and the bias block from their schematics.

================================================  =============  ==========================================
Figure                                            Value          Run
================================================  =============  ==========================================
DRC (kit KLayout deck and Magic)                  clean          ``signoff run signoff/rgc_core.toml -j 2``
LVS                                               match          same run
Area                                              47 097 um2     same run (rgc_core.area_um2)
Core alone, zt at 100 MHz, worst corner           47.00 dBOhm    same run, ff_cold, range high, row
                                                                 core_zt_100m (min 45)
Front end, -3 dB frequency at 0.3 pF              2.36 GHz       ``signoff sim signoff/didtia.toml ac
                                                                 --corner ss_hot``
Range high, -3 dB frequency at 1.0 pF             1.85 GHz       same run
Range high, -3 dB frequency at 0.6 pF             2.17 GHz       same run
psr at 0.3 pF                                     -12.5 dB       ``signoff sim signoff/didtia.toml psr
                                                                 --corner ss_hot``
Range high, psr at 0.6 pF and 1.0 pF              -12.3, -11.0   same run
Input noise at 0.3 pF                             17.3 pA/rtHz   ``signoff sim signoff/didtia.toml noise
                                                                 --corner ss_hot``
Range high, input noise at 1.0 pF                 24.4 pA/rtHz   same run
================================================  =============  ==========================================

With the schematic core the same runs give 2.55 GHz at 0.3 pF, 1.98 GHz at 1.0 pF, 2.32 GHz
at 0.6 pF, 23.3 pA/rtHz at 1.0 pF and about -23 dB of psr at 0.3 pF. With every block from its
schematic (``--schematic``) psr is -20.4, -17.9 and -14.2 dB. The extracted core's psr peaks
near 2.3 GHz. d_ref and ripple carry 76 and 224 fF of wiring against d_sig's 37.5 fF, and the
reference filter, tuned on the schematic, needs retuning on the extracted core.

Planted faults
~~~~~~~~~~~~~~

``tests/faults/m1_gate_off_strap.patch`` sends the gate taps of the sixth M1 unit (signal
half) to a bus of their own, so that its gate floats. The [[fault]] in
``signoff/rgc_core.toml`` rebuilds with ``make layout`` and is caught by LVS.
``tests/faults/cv_missing.patch`` leaves CV out of the schematic and the layout alike, and
both still match.

Not done yet
~~~~~~~~~~~~

* Only capacitance is extracted. vq reaches the load legs and RB1 through Metal4 jumpers
  (1.6 um wide) and RQ's strips are tapped by one via each, so the rail's wire resistance and
  the DC drop it adds to A's headroom are in no figure.
* The two halves' Cb, Cc and their lanes are mirror images, but the dummy half's b and a
  carry more wire than the signal half's (55.8 and 61.4 fF), since only the signal half's
  buses keep the wider spacing.
* The sides of the RS, M1, RD and bias rows are empty. Cc beside them would save the strip
  below the ring, but x's TopMetal1 lane would then run under Cc's top plate.

postamp
-------

``postamp`` is drawn by ``layout/postamp.tcl`` with every size in one dict at the top (W, L,
fingers and units for MOS, stacks for the MPD, MB and MBR references, W and L for RL, RPP, RPD,
RS and CX). Rows are listed from the bottom, and a small channel router in ``draw.tcl`` runs
Metal3 buses between the rows, each only as far as the columns it serves. The buses for the
row below and the row above a channel sit in separate groups, and a net with buses in both is
joined by a Metal4 jumper, so Metal2 columns from two rows never meet.

.. image:: postamp.png

Floorplan
~~~~~~~~~

Bottom to top:

* sinks: MBR and MB stacks on each side and one half of MT in the middle, gates on ibias
* tail: the other half of MT, as two units of 33 fingers with a p-tie between them
* input: MS3, MS4, RS, a p-tie, a dummy, M1 M2 M2 M1 (units of three fingers), a dummy, a
  p-tie, MSXP and MSXN
* output: a dummy, M3 M4 M4 M3, a dummy, a p-tie, M1C and M2C over the pair, a p-tie, RL1
  RL2 RL2 RL1 with their heads up at the outputs, MXP and MXN
* bleed, in an n-well with an ntap ring to vdd: a dummy, MPP, the four MPD stacks, MPN, a
  dummy, every unit in one orientation with its gate at the top
* degeneration: RPP, RPN, RPD, RPN, RPP, with RPD over the MPD stacks

CX sits outside the substrate ring on the right, its top plate on TopMetal1 and its bottom
plate reached by Metal5 away from any Via4 (MIM.i). Every port is labelled on a Metal3 bus
in the top cell.

Matching and wires
~~~~~~~~~~~~~~~~~~

* M1/M2 and M3/M4 are in the order ABBA with two-finger dummies tied to vss. M3's 15 fingers
  a half do not split evenly, so it is drawn A8 B8 B7 A7, which leaves the two halves' centroids
  one finger (about 0.5 um) apart.
* RL and the bleed degeneration are in the order ABBA, RPD sits between them over MPD, and
  the MPD units are MPP's units (2 um by 0.13 um) in the same orientation.
* The outputs and the pair's gates take the tracks next to their rows, 1.2 um from the other
  signal tracks, and gate taps sit at least three columns apart.
* The devices on the outputs (MPP, M1C) contact 30% of each source and drain column, and M3,
  MX, MPD and MT half of it. A drain's Metal1 column couples about 0.18 fF per um of finger to
  the source column beside it, so full contacts would add about 30 fF to each output.

Results
~~~~~~~

The figures below are from commit 6399ad4.

=====================================================  ==============  ==============================================
Figure                                                 Value           Run
=====================================================  ==============  ==============================================
DRC (kit KLayout deck and Magic)                       clean           ``signoff run signoff/postamp.toml -j 2``
LVS                                                    match           same run (55 devices)
Area                                                   7 466 um2       same run (postamp.area_um2), 87 um by 87 um
Gain at 100 MHz, block alone, extracted                8.43 dB         same run, ss_hot, row post_gain_100m (min 8.2)
                                                       9.42 dB         ff_cold, row post_gain_100m_fast (min 9.0)
Farthest N+ active from a substrate tie                17.68 um        ``make layout`` (``layout/tie_reach.py``), the
                                                                       tail row; LU.b allows 20 um
Extracted capacitance of outp and outn                 35.0, 35.1 fF   ``signoff extract signoff/postamp.toml postamp``
Extracted capacitance of dsig and dref                 5.7, 6.5 fF     same
Extracted capacitance of the tail                      151 fF          same
=====================================================  ==============  ==============================================

About 7 fF of each output's capacitance is the coupling between outp and outn, most of it the
cross pair's own gate to drain metal, and it counts twice for the differential signal.
Drawing the block takes the front end's bandwidth at tt from 2.80 GHz with its schematic to
2.64 GHz (``make pex``, and ``scripts/sim.tcl ac`` with only the core extracted, on 3ad8c1b).

Planted faults
~~~~~~~~~~~~~~

``tests/faults/half_rl.patch`` (RL at half its length) and
``tests/faults/bleed_undegenerated.patch`` (the bleeds' degeneration left out) change the
schematic and ``layout/postamp.tcl`` alike, since the benches simulate the extracted block.
They are faults of ``signoff/didtia.toml`` (rows model_zt and noise_margin) with the build
``make netlists layout``. The second is not caught at present (``failures.rst``, F44).

Not done yet
~~~~~~~~~~~~

* CX could move inside the ring beside the tail row, which would save about 17% of the area
  for about 25 um of Metal5 and TopMetal1.
* dref takes the second track from the pair and carries 0.7 fF more than dsig.
* RPD's 4.35 um sets the height of the degeneration row.
* Only capacitance is extracted, so the partial contacts' resistance is in no figure.
