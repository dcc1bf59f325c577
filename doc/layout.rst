Layout
======

Two blocks are drawn: the core ``rgc_core`` and the post-amplifier ``postamp``. Both scripts
source ``layout/draw.tcl``, which holds the shapes, vias, port labels and the device cells
from the kit's generators. Every signoff bench simulates both blocks extracted, with
capacitance only.

rgc_core
--------

``rgc_core`` is drawn by ``layout/rgc_core.tcl``, a Magic script run in batch with the
kit's magicrc. Every device comes from the kit's generators (``sg13_lv_nmos``, ``rppd``,
``cap_cmim``), and the script draws the wires, the substrate ring and the port labels. The
sizes sit in one dict at the top of the script (W, L, fingers and units for MOS, W, L and
units or segments for rppd, W and L for each MIM), with the unit order of the matched rows
and the plate nets below it. ``make layout`` writes ``build/layout/rgc_core.gds``, and
``layout/extblock.py`` then adds EXTBlock over each rppd, which Magic leaves out of its GDS.

.. image:: rgc_core.png

``doc/rgc_core.png`` is made by ``make layout-png`` (``layout/png.py``, KLayout's Python
module) from the GDS.

Floorplan
~~~~~~~~~

The array is built in rows with horizontal Metal3 buses between them. Every MOS and
resistor unit of both halves spans the whole row, so each bus runs the width of the array
and each unit reaches its own bus with a Metal2 column and a via. Bottom to top:

* buses a_sig, a_ref, b_sig, b_ref
* MB row, gate strap at the bottom, drains down to a, sources up to vss
* vss bus
* RS row (x to vss, 7.3 um high), with the RB pair at its ends
* buses x_ref, x_sig
* M1 row, sources down to x, drains and gate up
* buses g_sig, g_ref, d_ref, d_sig
* RD row (d to vdd)
* vdd bus
* bias resistors RB1, RB2 and RBB, each a serpentine of two strips (6.1, 45 and 28 um)

Vertical links from the bias resistors and from RB run on Metal4. A ptap ring tied to vss
surrounds the array and the bias resistors.

RR is placed right of the ring, next to RD. Its four 26 um units are stacked upwards from the
vdd bus, which is widened to 1.6 um outside the ring and carries the lowest unit's head.
Neighbouring units share a strap with via arrays down to the contacts, vdd on the outer and
middle straps and ripple on the other two. A Metal4 bar at the right end joins the vdd
straps, and a Metal4 plane at the left end joins the ripple straps.

MR, the MOS capacitor of the ripple node, is two units of 12 fingers stacked left of the main
ring in a ptap ring of its own. Its gates tap up to a Metal3 spine, ripple reaches it on a
Metal5 strap from CF's bottom-plate tab across the ring, and its source and drain straps
(Metal2) run to the outer vss column.

The MIMs sit outside the ring, except where CF covers it:

* Cb of each half beside the ring, on that half's side
* the two Cc below the ring
* CF on the right, from just above the vdd bus, so that its ripple plate covers RR
* CG and CV on top of CF

The cell is 105 um by 149 um.

Matching
~~~~~~~~

* M1 and MB of the two halves are each four units of six fingers, in the order ABAB-BABA,
  with a two-finger dummy at each end whose terminals are all tied to the ring.
* RD and RS are each two units of 2 um per half, in the order ABBA on the slot boundaries of
  the MOS rows, so their stubs pass between MOS columns.
* RB1, RB2 and RBB are serpentines of two equal strips. The two halves of each pair sit side
  by side in the same orientation. RB is one unit per half, mirrored about the centre.
* RR has RD's length and contact heads, so it tracks RD over process.
* Via1 covers only the middle fifth of each MOS source and drain column, so that drain and
  source Metal2 do not run side by side along the fingers.

Plates
~~~~~~

Each MIM's top plate (TopMetal1) and bottom plate (Metal5) are wired as in the schematic,
because LVS holds the top plate to the first terminal. The plate nets are one table in the
script.

=====  =========  ============  ==========================================================
MIM    Top plate  Bottom plate  Wiring
=====  =========  ============  ==========================================================
Cc     a          g             a on TopMetal1 from its bus, g on TopMetal1 across the
                                array to a Metal5 tab between the MIM and the ring
Cb     x          b             from the lane stacks beside the ring
CG     d_ref      vss           TopMetal1 from CF's top plate, Metal5 link to the inner
                                vss column
CV     d_ref      vdd           top plate on the d_ref TopMetal1 bridge, bottom plate on a
                                Metal5 tab fed from RR's Metal4 vdd bar
CF     d_ref      ripple        TopMetal1 from a d_ref stack right of the ring
=====  =========  ============  ==========================================================

Cc's bottom plate is on g as the architecture asks, where its parasitic to the substrate
forms a small divider with Cc, and not on a, whose pole sets the band.

The ripple node is kept short and wide. The ripple plane on Metal4 runs under CF to a Metal5
tab of CF's bottom plate, where Via4 arrays land and MR's Metal5 strap starts. Note that Magic keeps
Via4 at least 0.81 um from a MIM (MIM.i), so a bottom plate is never reached by a via under
the MIM. Every Metal4 link to a bottom plate ends on a Metal5 tab outside it.

Ports
~~~~~

Every port is labelled on metal in the top cell.

======  =======  =========================================
Port    Layer    Place
======  =======  =========================================
vdd     Metal3   vdd bus, right end
vss     Metal3   vss bus, left end
inp     Metal3   x_sig bus, left of the ring, towards Cb
d_sig   Metal3   d_sig bus, right end
d_ref   Metal3   d_ref bus, right end
vbmb    Metal2   link between the two RBB ends
======  =======  =========================================

Results
~~~~~~~

The figures below are from commit 3ad8c1b, at tt unless named.

=====================================================  ==============  ==============================================
Figure                                                 Value           Run
=====================================================  ==============  ==============================================
DRC (kit KLayout deck)                                 clean           ``signoff run signoff/rgc_core.toml -j 4``
LVS                                                    match           same run
Area                                                   15 677 um2      same run (rgc_core.area_um2)
Extracted wiring capacitance                           587 fF          same run (rgc_core.wiring_fF)
Core alone, zt at 100 MHz (worst of four corners)      47.04 dBOhm     same run, ff_cold, row core_zt_100m (min 45)
Core alone, zt at 100 MHz and -3 dB frequency          47.86 dBOhm,    ``signoff sim signoff/rgc_core.toml core_ac``
                                                       2.46 GHz        ``--corner tt`` (extracted)
Whole front end, zt at 100 MHz, both blocks extracted  57.08 dBOhm     ``make pex``
Whole front end, -3 dB frequency, both extracted       2.64 GHz        ``make pex``
Whole front end, zt at 100 MHz, schematics             57.16 dBOhm     ``make sim VIEW=schematic``
Whole front end, -3 dB frequency, schematics           3.03 GHz        ``make sim VIEW=schematic``
=====================================================  ==============  ==============================================

On the same ``make pex`` run, the pole at a is 2.95 GHz and the one at d_sig 2.33 GHz. The
extracted wiring gives inp 45.9 fF, a 41.3 fF, g 56.6 fF and d_sig 41.1 fF in the signal half,
d_ref 63.1 fF and ripple 149 fF (CF's bottom plate, the ripple plane and MR's strap). Of
inp's, 23 fF is a direct coupling to d_sig between the source and drain Metal1 columns of
the M1 fingers.

The body of each RR unit is extracted as a floating net with 9 fF to vss, tied off by the
extraction through 1e15 Ohm.

``make pex``, ``make sim`` and ``make eye`` read the extracted blocks from
``build/extracted``, whose inner nets keep their flat extracted names (xsig_a). The benches
name them that way (xdut.xcore.xsig_a), and ``scripts/sim.tcl`` writes them back as xsig.a
when it runs a schematic core (``VIEW=schematic``).

Planted fault
~~~~~~~~~~~~~

``tests/faults/m1_gate_off_strap.patch`` leaves the gate strap of the sixth M1 unit (signal
half) without its taps, so that its gate floats. The [[fault]] in ``signoff/rgc_core.toml``
rebuilds with ``make layout`` and is caught by LVS (five MOS devices in the layout against
four, a floating gate net). On a patched copy, ``signoff run signoff/rgc_core.toml --only
lvs`` fails, and the clean layout passes.

Not done yet
~~~~~~~~~~~~

* The RR straps carry the ripple current up to 26 um along Metal2 to Metal4. Only
  capacitance is extracted, so their resistance is not in any figure.
* The long bias resistors are matched pairs side by side, not interdigitated.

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
* tail: the other half of MT
* input: MS3, MS4, RS, a p-tie, a dummy, M1 M2 M2 M1 (units of three fingers), a dummy, a
  p-tie, MSXP and MSXN
* output: a dummy, M3 M4 M4 M3, a dummy, M1C and M2C over the pair, RL1 RL2 RL2 RL1 with
  their heads up at the outputs, MXP and MXN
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

The figures below are from commit 3ad8c1b.

=====================================================  ==============  ==============================================
Figure                                                 Value           Run
=====================================================  ==============  ==============================================
DRC (kit KLayout deck and Magic)                       clean           ``signoff run signoff/postamp.toml -j 4``
LVS                                                    match           same run (52 devices)
Area                                                   7 466 um2       same run (postamp.area_um2), 87 um by 87 um
Gain at 100 MHz, block alone, extracted                8.43 dB         same run, ss_hot, row post_gain_100m (min 8.2)
                                                       9.42 dB         ff_cold, row post_gain_100m_fast (min 9.0)
Extracted capacitance of outp and outn                 34.7, 34.9 fF   ``signoff extract signoff/postamp.toml postamp``
Extracted capacitance of dsig and dref                 5.7, 6.4 fF     same
Extracted capacitance of the tail                      150 fF          same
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
