Layout of rgc_core
==================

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
---------

The array is built in rows with horizontal Metal3 buses between them. Every MOS and
resistor unit of both halves spans the whole row, so each bus runs the width of the array
and each unit reaches its own bus with a Metal2 column and a via. Bottom to top:

* buses a_sig, a_ref, b_sig, b_ref
* MB row, gate strap at the bottom, drains down to a, sources up to vss
* vss bus
* RS row (x to vss), with the RB pair at its ends
* buses x_ref, x_sig
* M1 row, sources down to x, drains and gate up
* buses g_sig, g_ref, d_ref, d_sig
* RD row (d to vdd)
* vdd bus
* bias resistors RB1, RB2 and RBB, each a serpentine of two strips (6.1, 33 and 28 um)

Vertical links from the bias resistors and from RB run on Metal4. A ptap ring tied to vss
surrounds the array and the bias resistors.

RR is placed right of the ring, next to RD. Its four 26 um units are stacked upwards from the
vdd bus, which is widened to 1.6 um outside the ring and carries the lowest unit's head.
Neighbouring units share a strap with via arrays down to the contacts, vdd on the outer and
middle straps and ripple on the other two. A Metal4 bar at the right end joins the vdd
straps, and a Metal4 plane at the left end joins the ripple straps.

The MIMs sit outside the ring, except where CR and CF cover it:

* Cb of each half beside the ring, on that half's side
* the two Cc below the ring
* CR on the left and CF on the right, from just above the vdd bus, so that CR's vss plate
  covers the bias resistors and CF's ripple plate covers RR
* CG on top of CF

The cell is 105 um by 152 um.

Matching
--------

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
------

Each MIM's top plate (TopMetal1) and bottom plate (Metal5) are wired as in the schematic,
because LVS holds the top plate to the first terminal. The plate nets are one table in the
script.

=====  =========  ============  ==========================================================
MIM    Top plate  Bottom plate  Wiring
=====  =========  ============  ==========================================================
Cc     a          g             a on TopMetal1 from its bus, g on TopMetal1 across the
                                array to a Metal5 tab between the MIM and the ring
Cb     x          b             from the lane stacks beside the ring
CG     d_ref      vss           TopMetal1 from CF's top plate, Metal5 to CR's bottom plate
CF     d_ref      ripple        TopMetal1 from a d_ref stack right of the ring
CR     ripple     vss           TopMetal1 bridge to a tab of CF's bottom plate, two Metal4
                                columns from the vss bus left of the ring
=====  =========  ============  ==========================================================

Cc's bottom plate is on g as the architecture asks, where its parasitic to the substrate
forms a small divider with Cc, and not on a, whose pole sets the band.

The ripple node is kept short and wide. The ripple plane on Metal4 runs under CF to a Metal5
tab of CF's bottom plate in the gap between CR and CF. Via4 arrays land there, and a
TopVia1 array and a TopMetal1 bridge take the tab to CR's top plate. Note that Magic keeps
Via4 at least 0.81 um from a MIM (MIM.i), so a bottom plate is never reached by a via under
the MIM. Every Metal4 link to a bottom plate ends on a Metal5 tab outside it.

Ports
-----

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
-------

The figures below are from commit 63e8bb7, at tt unless named.

=====================================================  ==============  ==============================================
Figure                                                 Value           Run
=====================================================  ==============  ==============================================
DRC (kit KLayout deck)                                 clean           ``signoff run signoff/rgc_core.toml -j 2``
LVS                                                    match           same run (24 devices, 6 ports)
Area                                                   15 993 um2      same run (rgc_core.area_um2)
Extracted wiring capacitance                           500 fF          same run (rgc_core.wiring_fF)
Core alone, zt at 100 MHz (worst of four corners)      46.99 dBOhm     same run, ff_cold, row core_zt_100m (min 45)
Core alone, zt at 100 MHz and -3 dB frequency          47.81 dBOhm,    ``signoff sim signoff/rgc_core.toml core_ac``
                                                       2.44 GHz        ``--corner tt`` (extracted)
Whole front end, zt at 100 MHz, extracted core         58.13 dBOhm     ``make pex``
Whole front end, -3 dB frequency, extracted core       2.53 GHz        ``make pex``
Whole front end, zt at 100 MHz, schematic core         58.19 dBOhm     ``make sim``
Whole front end, -3 dB frequency, schematic core       2.72 GHz        ``make sim``
=====================================================  ==============  ==============================================

On the same ``make pex`` run, the pole at a is 3.15 GHz and the one at d_sig 2.58 GHz
(3.64 and 3.00 GHz with the schematic core). The largest wiring capacitances are:

* ripple to vss, 43 fF (CF's bottom plate and the ripple plane under it)
* g to vss, 31 fF in each half (Cc's bottom plate)
* inp to d_sig, 23 fF, between the source and drain Metal1 columns of the M1 fingers
* a to vss, 18 fF in the signal half

The body of each RR unit is extracted as a floating net with 9 fF to vss, tied off by the
extraction through 1e15 Ohm.

``make pex`` reads the extracted core from ``build/pex/netlist``, whose inner nets keep
their flat extracted names (xsig_a). The benches name them that way (xdut.xcore.xsig_a),
and ``scripts/sim.tcl`` writes them back as xsig.a when it runs a schematic core.

Each step takes seconds on this machine: ``make layout`` 0.9 s, ``make drc`` 6 s,
``make lvs`` 1.2 s, ``make pex`` 2.6 s, and ``signoff run signoff/rgc_core.toml -j 2``
(with the planted fault) 14 s.

Planted fault
-------------

``tests/faults/m1_gate_off_strap.patch`` leaves the gate strap of the sixth M1 unit (signal
half) without its taps, so that its gate floats. The [[fault]] in ``signoff/rgc_core.toml``
rebuilds with ``make layout`` and is caught by LVS (five MOS devices in the layout against
four, a floating gate net). On a patched copy, ``signoff run signoff/rgc_core.toml --only
lvs`` fails, and the clean layout passes.

Not done yet
------------

* CG stands 9 um above CR, and the ring's upper right corner holds nothing under CF. CG
  beside the array would save about 900 um2 but needs RR to move.
* The RR straps carry the ripple current up to 26 um along Metal2 to Metal4. Only
  capacitance is extracted, so their resistance is not in any figure.
* The long bias resistors are matched pairs side by side, not interdigitated.
