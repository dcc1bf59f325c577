Design
======

This note describes the circuit as it is drawn in ``xschem/`` and ``layout/``, and where it
departs from the plan that was reviewed. Figures are from the schematic and name the run that made them.

Input stage
-----------

Each RGC half (``rgc``) has the common-gate device M1 (120 um, 0.13 um, about 1.3 mA at tt),
the auxiliary device MB (24 replica fingers of 2 um, about 1.2 mA) with RB of about 0.6 kOhm,
RD of about 260 Ohm and RS of about 340 Ohm. The rppd divider RB1 and RB2 (6.3 and 34 kOhm)
sets G from the supply, Cc (3.75 pF, bottom plate on G) couples A to G, and Cb (1 pF) couples
X to MB's gate, which an rppd of 29 kOhm biases from a replica of 16 of MB's fingers in
``bias``. The couplings sit near 8 and 5.5 MHz, so the shelf settles within about 0.3 us.

``rgc_core`` holds the signal half, the dummy half and the reference filter. The filter is
split so that d_ref follows the supply as d_sig does: 0.4 pF from d_ref to vss and 2.9 pF to
the node ripple, which RR (about 10 Ohm, drawn at RD's length) feeds from vdd with 4.4 pF to
vss. RR and that capacitor give ripple the pole of RD and d_sig's own capacitance, and ripple
carries no DC current. The core is drawn in common centroid (``layout.rst``), and every
signoff bench simulates it extracted.

x = VX (gm/ID)(1 + gmb/gm) is 6.0 at tt and 5.0 at ss_hot (op bench, schematic, in the
signoff run of commit b423365), not the 10 of the plan. See
F1 in ``failures.rst``.

Post-amplifier
--------------

The plan's resistively loaded pair did not leave the band (F2), so ``postamp`` now has:

- an NMOS pair of 61 um in four wide fingers at about 1.27 mA a side, under NMOS cascodes
  whose gates sit on vdd (the wide fingers' low VGS leaves the tail room at ss_hot);
- PMOS current sources that bleed about 0.95 mA a side past the rppd loads RL (about
  320 Ohm), so that RL can be larger at the same output common mode;
- a cross-coupled NMOS pair with separate sinks and an 85 fF cmim between its sources, which
  puts a negative capacitance on the outputs at high frequency and none at DC;
- the degenerated steering pair on the same loads, whose gates are corr and cref.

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
