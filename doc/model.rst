Behavioural model
=================

``model/didtia.va`` is a Verilog-A model of the whole front end, written as the blocks'
small-signal equations with continuous-time elements only. Poles are internal nodes with
``ddt``, and digital inputs are judged smoothly against vdd/2, so OpenVAF compiles it without
the event functions that it handles wrongly. Its ports are those of ``spice/didtia.spice`` in
the same order, so a bench can swap the transistors for the model::

    N1 vdd vss inp outp outn code0 code1 code2 dac_on hold itest range didtia_model
    .model didtia_model didtia vx=... rs=... x=...

Every parameter has a default from the fit at tt, so the model runs without a card. The model
bench (``make model``) fits the card to block runs at one corner and checks the model against
the transistors on the -3 dB bandwidth.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Model
   * - vdd, vss
     - supply current idd, and the threshold vdd/2 of the digital inputs
   * - inp
     - input admittance of the RGC, the test DAC's sink and the input noise
   * - outp, outn
     - Norton outputs at the common mode vcm, with the post-amplifier's gain, the
       cross-coupled pair and the offset correction
   * - code0 to code2, dac_on
     - test DAC code and enable
   * - hold
     - freezes the offset correction
   * - itest
     - replica DAC's sink, equal to the main one
   * - range
     - photodiode range: the input stage's rin, cin, fc and faux, the noise density and the
       supply current move to their range-high values

Equations
---------

We write v = V(inp) - vx for the input's departure from its operating point, and
level(u) = (1 + tanh((u - vdd/2) / vlogic)) / 2 for a digital input.

Input stage. M1 alone sets the input conductance below the couplings, and MB multiplies its
transconductance by 1 + aaux above them::

    gm1   = x / rs
    aaux  = (1/rin - 1/rs) / gm1 - 1
    shelf + (1 / 2 pi fc) d(shelf)/dt = v                    couplings (low pass of v)
    aux + (1 / 2 pi faux) d(aux)/dt   = v - shelf            auxiliary pole
    im1   = gm1 (v + aaux aux)                               M1's signal current
    I(inp) = v / rs + im1 + cin dv/dt + idac + noise of density inoise

In the frequency domain, with H(s) = s/(s + 2 pi fc) times 1/(1 + s/(2 pi faux)), the input
admittance is Y(s) = 1/rs + s cin + gm1 (1 + aaux H(s)), and the current gain from inp into
the drain is gm1 (1 + aaux H(s)) / Y(s). It is x/(1 + x) at DC and, where cin and the
auxiliary pole do not yet count, 1 - rin/rs above the couplings.

Range. The range units change only the input stage, so rin, cin, fc and faux each have a
second value for range high (rin_high and so on), and the model takes
p + level(V(range)) (p_high - p). The noise density and the supply current do the same with
inoise_high and idd_high.

Drain. The internal node dsig carries d_sig less d_ref, which falls with light::

    dsig / rd + cd d(dsig)/dt = im1

Post-amplifier. Each output is a Norton source at vcm. The cross-coupled pair acts on the
differential output through its source capacitor, so it is a negative conductance gx above fx
and nothing at DC::

    pair + (1 / 2 pi fx) d(pair)/dt = vod / 2                 vod = V(outp) - V(outn)
    I(outp) = (V(outp) - vcm)/rout + cout dV(outp)/dt + apost/(2 rout) dsig
              + steer/(2 rout) corr - gx (vod/2 - pair)

and the same for outn with the signs of the last three terms reversed. Open, the outputs give
vod = -apost dsig - steer corr.

Offset loop. corr stands for corr - cref. It integrates the sensed output while hold is low
and decays over thold while hold is high::

    sense + (1 / 2 pi fsense) d(sense)/dt = vod
    (1 / 2 pi fota) d(corr)/dt = (1 - level(hold)) (sense - corr/aota) - corr / (2 pi fota thold)

Test DAC. The output switch follows dac_on at once, and the gated bias settles over tdac::

    bias + tdac d(bias)/dt = level(dac_on)
    code = level(code0) + 2 level(code1) + 4 level(code2)
    idac = iunit code level(dac_on) bias

idac is sunk from inp, and a replica of it from itest, each times tanh(V/vcomply).

Supply. I(vdd) = idd tanh(V(vdd)/0.1 V).

Parameters
----------

The worst corner is ss_hot, where x and the transistors' bandwidth are lowest. Values are from
``make model`` on commit 7634a83 (runs in ``build/model/tt`` and ``build/model/ss_hot``).

.. list-table::
   :header-rows: 1
   :widths: 10 40 12 12 16

   * - Name
     - Meaning
     - tt
     - ss_hot
     - From
   * - vx
     - operating voltage of inp
     - 0.433 V
     - 0.345 V
     - rgc_core
   * - rs
     - shunt from inp to vss (RS)
     - 432 Ohm
     - 460 Ohm
     - rgc_core
   * - x
     - gm1 rs, the loop of M1 below the couplings
     - 6.37
     - 5.34
     - rgc_core
   * - rin
     - input resistance above the couplings
     - 17.7 Ohm
     - 23.1 Ohm
     - rgc_core
   * - cin
     - capacitance at inp
     - 124 fF
     - 151 fF
     - rgc_core, test_dac
   * - fc
     - corner of the coupling shelf
     - 12.4 MHz
     - 10.3 MHz
     - rgc_core
   * - faux
     - auxiliary pole
     - 0.855 GHz
     - 0.893 GHz
     - rgc_core
   * - rd
     - drain resistance of the signal half
     - 256 Ohm
     - 282 Ohm
     - rgc_core
   * - cd
     - drain capacitance with the post-amplifier's input
     - 245 fF
     - 241 fF
     - rgc_core, postamp
   * - apost
     - differential gain of the post-amplifier, outputs open
     - 3.31
     - 3.04
     - postamp
   * - rout
     - output resistance of each side
     - 269 Ohm
     - 292 Ohm
     - postamp
   * - cout
     - output capacitance of each side, with the sense filter's input
     - 183 fF
     - 182 fF
     - postamp, offset_loop
   * - gx
     - negative conductance of the cross-coupled pair
     - 3.40 mS
     - 2.89 mS
     - postamp
   * - fx
     - corner of the pair's source capacitor
     - 2.98 GHz
     - 2.45 GHz
     - postamp
   * - vcm
     - output common mode
     - 0.909 V
     - 0.798 V
     - postamp
   * - steer
     - output offset per volt of corr - cref, outputs open
     - 0.594
     - 0.575
     - postamp
   * - fota
     - unity gain of corr - cref over the output difference
     - 324 kHz
     - 235 kHz
     - offset_loop
   * - aota
     - DC gain of the same
     - 1530
     - 1290
     - offset_loop
   * - fsense
     - sense filters and OTA poles, lumped
     - 687 kHz
     - 520 kHz
     - offset_loop
   * - iunit
     - test DAC current per code
     - 8.45 uA
     - 8.43 uA
     - test_dac
   * - tdac
     - settling of the DAC's gated bias after dac_on rises
     - 0.127 us
     - 0.140 us
     - test_dac
   * - inoise
     - input-referred noise density, 10 MHz to 2.5 GHz
     - 17.2 pA/rtHz
     - 18.6 pA/rtHz
     - rgc_core, postamp
   * - idd
     - supply current in normal mode
     - 8.74 mA
     - 7.44 mA
     - every block
   * - thold
     - decay of corr - cref in hold
     - 1 s
     - 1 s
     - not fitted
   * - vcomply
     - compliance of the DAC sinks
     - 50 mV
     - 50 mV
     - not fitted
   * - vlogic
     - width of the digital inputs' transition
     - 30 mV
     - 30 mV
     - not fitted

The other corners' cards are in ``build/model/CORNER/spec/model/CORNER/didtia_model.card``
after ``make model CORNER=...``. At ss_cold the DAC unit is 7.29 uA, because the beta
multiplier runs low there.

Fit
---

``scripts/model.tcl`` runs one deck for each block, through signoff's header and netlist of the
corner, with the bias block on its own supply. The core is the extracted one, as in every
signoff bench. The decks are in ``benches/model_*.sp``.

* ``model_core``: 1 A into inp, then 1 A into d_sig, from 10 kHz to 20 GHz. The input
  admittance Y is 1/v(inp), the impedance at the drain is Z_D, and the current gain is the
  transimpedance to d_sig over Z_D. At 10 kHz, Re(Y) and the current gain give gm1 and 1/rs,
  and so x and rs. Re(Y) at 100 MHz gives the boost, and rin follows from it. fc puts the
  model's current gain half way (in dB) up its shelf at the frequency where the core's is.
  faux is the pole whose least-squares fit of Y from 0.2 to 6 GHz, with cin as the other
  unknown, leaves the least error (a grid, then tcllib's math::optimize::minimum in log
  frequency). The shelf, the pole and the
  boost move each other's readings a little, so these three steps run three times. rd is
  1/Re(1/Z_D) at 100 MHz, and cd is Im(1/Z_D)/w at 1 GHz.
* ``model_noise``: the core with the photodiode of ``benches/fixture.inc``. Its
  input-referred noise, and its transimpedance to the drains, which refers the
  post-amplifier's noise to the input.
* ``model_post``: the drains held at the core's operating point, corr and cref at cref's
  level, outputs open. apost is the gain at 1 MHz, and the input capacitance at 1 GHz is added
  to cd. Half an ampere into each output gives one side's admittance, whose real part at 1 MHz
  is 1/rout, and a least-squares fit from 0.3 to 10 GHz gives cout, gx and fx. steer is the
  output difference over corr at 1 kHz. A .noise run gives the post-amplifier's input noise.
* ``model_loop``: the outputs held at vcm with a differential AC drive. aota is the gain at
  1 mHz, fota is the gain times frequency where the phase is nearest -90 degrees, and fsense is
  where the phase reaches -135 degrees. The sense filter's input capacitance at 2.5 GHz is
  added to cout. The loop deck runs once at the drains' voltage to find cref for the
  post-amplifier, and again at the post-amplifier's vcm.
* ``model_dac``: both outputs held at vx. iunit is a fifth of the change of current from code
  1 to code 6. tdac runs from dac_on's edge to the last crossing of 63% of the final current
  at code 6 (the charge injection at the edge spikes past that level). The output capacitance
  with the DAC off, at 2.5 GHz, is added to cin.
* inoise averages, in power from 10 MHz to 2.5 GHz as the noise row does, the core's density
  plus the post-amplifier's over the core's transimpedance. The sweeps run to 3 GHz, because
  ngspice ends a decade sweep on its last point below the stop (2.24 GHz for a stop of
  2.5 GHz at 20 points a decade).
* idd adds the blocks' supply currents and counts the bias block's own current once.
* Range high: ``model_core`` runs again with range high and gives rin_high, cin_high, fc_high
  and faux_high by the same steps, and idd_high from its supply current. ``model_noise`` runs
  again with range high at 1.0 pF, the photodiode at which the range's noise row is judged,
  and gives inoise_high, so the model's noise in range high holds at 1.0 pF only.

The fit writes the card, OpenVAF compiles the model into the run folder, and
``benches/model_ac.sp`` runs the model with the photodiode, supply and limiting-amplifier load
of the ac bench. The ac bench itself then runs on transistors with the extracted core, and the
bench prints bw_error_pct = 100 (model - transistors) / transistors. Both run again in range
high at 1.0 pF, and range_bw_error_pct compares them there (row model_range_bw, within 10%). Any failed simulation or
fit, or a fitted value out of its physical range, ends the bench with exit 1.

``tclsh scripts/model.tcl fit CARD`` runs the fit alone, under the same environment
(SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR), and ``tclsh scripts/model.tcl compile OSDI``
compiles the model, for a bench that runs on the model.

Results
-------

``make model CORNER=...`` at each corner, on commit 7634a83, with runs in
``build/model/CORNER``. The core is extracted and the other blocks are from their schematics,
on both sides of the comparison.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model bw (GHz)
     - Transistors bw (GHz)
     - bw_error_pct
     - Model zt_100m (dBOhm)
     - Transistors zt_100m (dBOhm)
     - Peaking, model (dB)
   * - tt
     - 2.505
     - 2.533
     - -1.09
     - 58.21
     - 58.13
     - 0.08
   * - ss_cold
     - 2.360
     - 2.381
     - -0.88
     - 58.65
     - 58.56
     - 0.34
   * - ss_hot
     - 2.343
     - 2.331
     - +0.53
     - 58.20
     - 58.12
     - 0.25
   * - ff_cold
     - 2.619
     - 2.702
     - -3.05
     - 57.78
     - 57.71
     - 0.00

The row model_bw asks for +-10%. One run takes 8 to 11 s of CPU on one thread.

The model's DC current gain is 0.8 to 1.1 dB below its gain at 100 MHz (dc_gain_db), which is
the shelf that dc_zt measures on transistors. The DAC's gated bias reaches 63% of its current
0.12 to 0.17 us after dac_on rises, and more than 99% within 0.5 us. The slower tail that the
design review records (L6) is below 1% of the current and is not in the model.

Long pattern
------------

``make eye-long`` fits the model at tt (``signoff sim ... model --corner tt --out
build/eye-long/fit``) and then runs ``tclsh scripts/model.tcl eye-long``, which drives 50 uA
PRBS patterns at 2.5 Gb/s through the photodiode fixture into the model, each from the
operating point at the pattern mean, and measures them with ``scripts/eye.tcl``:

* PRBS7, two patterns, as the eye bench;
* PRBS15, one pattern (32767 bits, 13.1 us);
* PRBS15 again with fc and fota moved to 1 Hz, so that the coupling shelf and the offset loop
  stay at their operating point.

We ran ``make eye-long`` on commit 90198cf, from 04:28 to 04:38 UTC on 2026-12-23 by the
machine's clock (595 s of CPU on one thread). The fit at tt gave the same card as
``make model`` (bw_error_pct -1.09). Runs are in ``build/eye-long``.

.. list-table::
   :header-rows: 1

   * - Pattern
     - Eye ratio
     - Bit errors
     - Bits checked
   * - PRBS7, two patterns
     - 0.991
     - 0
     - 247
   * - PRBS15
     - 0.945 (38.4 mV)
     - 0
     - 32760
   * - PRBS15, shelf and loop held still
     - 1.000
     - 0
     - 32760

The long runs of PRBS15 (15 ones, 14 zeros) close the eye by 5.5% of the 100 MHz gain
times 50 uA, against 0.9% for PRBS7, and the run with the shelf and the loop held still shows
that the two account for all of it. By their time constants, most of it is the coupling shelf
(12.8 ns, with the current gain 0.92 dB lower at DC), and the offset loop's share is under 1%
(its crossover is near 190 kHz). This split is an estimate, since no run holds only one of
them still. The eye ratio stays well above the 0.6 of the eye row.

Two earlier attempts of the same command failed and were mended:

* 04:18 UTC: ngspice stopped on the third run, because the held card's path was relative to the
  project rather than to the run folder (fixed in 7634a83).
* 04:26 UTC: stopped by hand, because each run moved its folder into the one that the failed
  attempt had left, so the measurement would have read that attempt's waveforms. Each run now
  starts in an empty folder (90198cf).

Planted fault
-------------

``tests/faults/half_rl.patch`` draws the post-amplifier's loads RL1 and RL2 at half their
length, in ``xschem/postamp.sch`` and in ``layout/postamp.tcl`` alike, since the fit simulates
the drawn block extracted. The entry half_rl in ``signoff/didtia.toml`` rebuilds the netlists
and the layout and expects row model_zt (the model's transimpedance at 100 MHz, at least the
specification's 56 dBOhm) to fail. On a copy with the patch and the drawn post-amplifier
(commit 041a826), ``signoff sim signoff/didtia.toml model --corner tt`` gave 51.24 dBOhm
against 57.06 without it. Before the block was drawn, the schematic alone gave 52.18 dBOhm
(commit c5c3dcf).

What the model leaves out
-------------------------

* Large signals: the post-amplifier does not limit, so overload recovery is not modelled.
* Supply rejection: vdd sets only idd and the digital threshold.
* Offset and mismatch: the model has no offset, and the loop settles to zero.
* Noise: one white source at inp. The bias block, the OTA and the steering pair are left out
  (about 2 pA/rtHz in the plan's budget).
* The DAC's dumped current, which flows from vdd while the DAC is on.
