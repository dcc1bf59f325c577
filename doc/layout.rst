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
* bias resistors RB1, RB2 and RBB, strips 20 um long or less

Vertical links from the bias resistors and from RB run on Metal4. A ptap ring tied to vss
surrounds the array and the bias resistors. The MIMs sit outside the ring: Cb of each half
beside it on that half's side, the two Cc below and CF above.

Matching
--------

* M1 and MB of the two halves are each four units of six fingers, in the order ABAB-BABA,
  with a two-finger dummy at each end whose terminals are all tied to the ring.
* RD and RS are each two units of 2 um per half, in the order ABBA on the slot boundaries of
  the MOS rows, so their stubs pass between MOS columns.
* RB1 (2 x 18.5 um), RB2 (10 x 20 um) and RBB (4 x 20 um) are serpentines of equal strips.
  The two halves of each pair sit side by side in the same orientation. RB is one unit per
  half, mirrored about the centre.
* Via1 covers only the middle fifth of each MOS source and drain column, so that drain and
  source Metal2 do not run side by side along the fingers.

Plates
------

Each MIM's top plate (TopMetal1) and bottom plate (Metal5) are wired as in the schematic,
because LVS holds the top plate to the first terminal.

=====  =========  ============
MIM    Top plate  Bottom plate
=====  =========  ============
Cc     g          a
Cb     x          b
CF     d_ref      vdd
=====  =========  ============

Note that the architecture asks for Cc's bottom plate on G, where its parasitic to the
substrate forms a small divider with Cc, and not on A, whose pole sets the band. That needs
the schematic to name Cc as ``XCC a g``. The plate nets are one line in the script.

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

The figures below are from commit 7746cc4, at tt unless named.

=====================================================  ==============  ==============================================
Figure                                                 Value           Run
=====================================================  ==============  ==============================================
DRC (kit KLayout deck)                                 clean           ``signoff run signoff/rgc_core.toml``
LVS                                                    match           same run
Area                                                   16 666 um2      same run (rgc_core.area_um2)
Extracted wiring capacitance                           431 fF          same run (rgc_core.wiring_fF)
Core alone, zt at 100 MHz (worst of four corners)      47.0 dBOhm      same run, ff_cold, row core_zt_100m (min 45)
Core alone, zt at 100 MHz and -3 dB frequency          47.8 dBOhm,     ``signoff sim signoff/rgc_core.toml core_ac``
                                                       2.44 GHz        ``--corner tt`` (extracted)
Whole front end, zt at 100 MHz, extracted core         58.38 dBOhm     ``make pex``
Whole front end, -3 dB frequency, extracted core       2.58 GHz        ``make pex``
Whole front end, -3 dB frequency, schematic core       2.77 GHz        ``make sim`` (no estimated wire loads)
=====================================================  ==============  ==============================================

Most of the wiring capacitance is the MIM bottom plates to the substrate (a, b and vdd) and
the coupling inside the M1 units (inp to d_sig, 23 fF, between the source and drain Metal1
columns of the fingers). On the same ``make pex`` run, the pole at a is 3.17 GHz and the
one at d_sig 2.62 GHz.

The whole-front-end bench of ``make pex`` reads the extracted core from
``build/pex/netlist``, where the flat names of the inner nets (xsig_a) are written back as
xsig.a so that the bench's probes of xdut.xcore.xsig.a still resolve.

Each step takes seconds on this machine: ``make layout`` 0.9 s, ``make drc`` 6 s,
``make lvs`` 1.4 s, ``make pex`` 2.6 s, and ``signoff run signoff/rgc_core.toml -j 2``
(with the planted fault) 12 s.

Planted fault
-------------

``tests/faults/m1_gate_off_strap.patch`` leaves the gate strap of the sixth M1 unit (signal
half) without its taps, so that its gate floats. The [[fault]] in ``signoff/rgc_core.toml``
rebuilds with ``make layout`` and is caught by LVS (five MOS devices in the layout against
four, a floating gate net). On a patched copy, ``signoff run signoff/rgc_core.toml --only
lvs`` fails, and the clean layout passes.

Not done yet
------------

* The MIMs sit beside the array, which makes the cell 105 um by 158 um. CF could go over the
  bias resistors, and the Cc pair closer to the array.
* Cc's plates follow the schematic, not the architecture (see Plates).
* The long bias resistors are matched pairs side by side, not interdigitated.
