didtia datasheet
================

didtia is the transimpedance front end of a short-reach optical receiver in IHP SG13G2. It
takes the current of a 0.3 pF photodiode and gives the limiting amplifier a differential
voltage, with at least 2.0 GHz, and at least 56 dBOhm at the four corners (down to 54.9 dBOhm at
1.08 V with typical or bcs resistors, run X3 with both blocks extracted, see Crossings). A test
mode lets a tester measure the gain without light. Every block is sg13_lv MOS, rppd and cap_cmim
on one supply.

The input stage is a regulated cascode with an optimum-bias network. An rppd divider sets the
gate G of the common-gate device M1, and the auxiliary amplifier MB drives G through a coupling
capacitor, so the input node keeps its headroom at 1.08 V. A matched dummy half gives the
reference. A resistively loaded post-amplifier makes the differential gain, and a slow offset
loop steers its loads to null the output offset. In test mode the loop is held, a test DAC
draws known currents from the input, and a replica DAC shows the tester the same current at
the port itest. A beta-multiplier bias feeds every block, and a small sequencer in
sg13g2_stdcell takes the tester's commands.

Block diagram
-------------

::

   photodiode             rgc_core (drawn)              postamp                   limiting amplifier
   Ipd || 0.3 pF --50--+- inp -> RGC signal - d_sig --> pair, RL, bleed --+-- outp -->
                       |                                cascodes          |
   test_dac -----------+      RGC dummy ----- d_ref --> cross-coupled     +-- outn -->
   replica DAC --> itest      (reference filter)        steering pair <-- corr, cref
                                                                          |
   bias --> every block       offset_loop: sense filters -> OTA -> hold switch -> 20 pF (corr, cref)
   sequencer --> code[2:0], dac_on, hold, ready

Ports
-----

The front end is the subcircuit ``didtia`` in ``spice/didtia.spice``, whose ports are in this
order.

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Port
     - Direction
     - Description
   * - vdd
     - supply
     - 1.08 to 1.32 V
   * - vss
     - supply
     - ground
   * - inp
     - analog in
     - photodiode cathode, the input node X of the signal half
   * - outp, outn
     - analog out
     - differential output to the limiting amplifier, outp rises with light
   * - code0, code1, code2
     - digital in
     - test DAC code (code[2:0]), from the sequencer
   * - dac_on
     - digital in
     - turns on the test DAC's bias and output switch, and the replica's
   * - hold
     - digital in
     - freezes the offset correction
   * - itest
     - analog out
     - test port, the replica DAC's output, which sinks the same current as the test DAC
   * - range
     - digital in
     - photodiode range, static: low for 0.3 pF, high for 0.6 to 1.0 pF

The sequencer (``rtl/sequencer.sv``) is placed beside the front end and drives code, dac_on
and hold.

.. list-table::
   :header-rows: 1
   :widths: 22 10 68

   * - Port
     - Direction
     - Description
   * - clk
     - in
     - tester clock, up to 100 MHz
   * - rst_n
     - in
     - asynchronous reset, low from the chip's power-on reset
   * - test_en
     - in
     - test mode request, synchronised inside
   * - cmd_valid, cmd[1:0]
     - in
     - one command a clock: 00 HOLD, 01 STEP, 10 RELEASE, 11 CLEAR
   * - code[2:0], dac_on, hold
     - out
     - registered, low while test_en or rst_n is low
   * - ready
     - out
     - high while held, once 256 clocks have passed since HOLD and 15 since the last STEP or
       CLEAR

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Condition
     - Range
   * - Supply
     - 1.08 to 1.32 V on vdd. The benches feed it through 0.5 Ohm with 100 pF of decoupling.
   * - Temperature
     - -20 to 85 C
   * - Photodiode
     - 0.3 pF behind 50 Ohm, anode at ground and cathode at inp. Its reverse bias is the
       voltage of inp, 0.34 to 0.57 V over the corners.
   * - Photocurrent
     - 50 uA peak for the eye rows. The offset loop corrects up to 50 uA of average current
       and the front end's mismatch (a range of +-80 mV at the output).
   * - Load on each output
     - one side of an NMOS pair of 40 um by 0.13 um (about 50 fF) and 20 fF of wire. The
       load's input needs an output common mode of at least 0.75 V.
   * - Test port
     - held by the tester at the operating voltage of inp in test mode. In normal mode the
       replica is off, and the benches tie itest to vss through 1 MOhm.

The corners of the results are:

.. list-table::
   :header-rows: 1
   :widths: 14 12 12 12 50

   * - Corner
     - MOS
     - vdd
     - Temperature
     - Resistors, capacitors
   * - tt
     - tt
     - 1.20 V
     - 27 C
     - typical
   * - ss_cold
     - ss
     - 1.08 V
     - -20 C
     - wcs
   * - ss_hot
     - ss
     - 1.08 V
     - 85 C
     - wcs
   * - ff_cold
     - ff
     - 1.32 V
     - -20 C
     - bcs
   * - ffhl (crossing)
     - ff
     - 1.08 V
     - 85 C
     - wcs
   * - sshc (crossing)
     - ss
     - 1.32 V
     - -20 C
     - bcs

Normal mode
-----------

In normal mode rst_n or test_en is low, so the sequencer holds code, dac_on and hold low and
needs no clock. The test DAC and its replica are off, the offset loop runs, and the supply
current is 9.52 mA at tt. The loop crosses over at 130 to 270 kHz with at least 77 degrees of
phase margin, so the output offset settles within a few microseconds of power-up or of a change
in average light. The bias starts within 0.21 us after the supply ramp.

Test mode
---------

The tester measures the DC transimpedance from two DAC codes with the loop held. We recommend
the sequence of the testmode bench:

#. Hold rst_n high and raise test_en. The sequencer accepts commands two clocks later.
#. Send HOLD. hold rises, and dac_on follows on the next clock with code 0.
#. Send STEP once (code 1). At least 0.75 us after the STEP, with ready high, read
   V1 = outp - outn and the current I1 that flows into itest, with itest held at the operating
   voltage of inp.
#. Send STEP five times (code 6). At least 0.75 us after the last STEP, with ready high, read
   V6 and I6.
#. The DC transimpedance is (V6 - V1) / (I6 - I1).
#. Send RELEASE. dac_on and the code fall at once and hold falls 16 clocks later, so the loop
   never integrates DAC current. Then lower test_en.

STEP is ignored unless held and stops at code 7. CLEAR returns the code to 0 and stays held.
A command on the clock right after HOLD is taken as if held: STEP there gives code 1 with
dac_on, and RELEASE keeps dac_on low and drops hold 16 clocks later. No command is dropped.
Lowering test_en at any time clears every flop at once, which releases hold without the
16-clock wait, and the loop then takes a few microseconds to take out the DAC step still in its
sense filters.

Each unit of the DAC is nominally 8 uA, but the unit current follows the beta multiplier over
the corners, which is why the tester reads it at itest. In run CI the replica gave 8.46 uA at
code 1 and 50.72 uA at code 6 at tt, and 7.31 and 43.76 uA at ss_cold. The DC transimpedance
at tt was 56.07 dBOhm, 1.01 dB under the 100 MHz gain of 57.08 dBOhm. It sits under the
100 MHz gain because the common-gate stage has a DC current gain of x/(1+x), with x near 6
(row op_x). The limit is within +-1.5 dB of the 100 MHz gain.

ready rises 256 clocks after HOLD (2.56 us at the fastest clock of 100 MHz) and 15 clocks
after each STEP or CLEAR, and a command during the long wait never shortens it. The long wait
covers the settling of the DAC's gated bias after dac_on rises, which reaches 0.01% in 0.86 us
at ss_hot (design review L6). The 15 clocks after a STEP cover the front end's own settling
only for a tester clock up to 20 MHz, so at a faster clock the tester waits 0.75 us, as the
testmode bench does. The testmode bench reads code 1 about 0.75 us after HOLD, earlier
than ready allows, and still meets the dc_zt row.

Results
-------

Every figure below comes from ngspice with ``rgc_core`` and ``postamp`` drawn and extracted
(capacitance only, as in sign-off) and the other analog blocks from their schematics. Where the
sequencer takes part, its gate netlist runs on transistors. Worst is over tt, ss_cold, ss_hot
and ff_cold unless the row sits at fewer corners, and figures are in the unit of the limit. For
a row judged on 30 mismatch samples, typical is the mean of the samples and worst is the judged
figure (mean and 3 sigma, or the worst sample). The runs are:

.. list-table::
   :header-rows: 1
   :widths: 8 92

   * - Run
     - What was run
   * - CI
     - ``.ci/run`` on a clean clone of commit 57ee365 on 2026-12-23 with an empty HOME, which
       runs ``signoff run`` on every configuration in ``signoff/`` (1315 s on 8 cores, 131 CPU
       minutes). It ended SIGNOFF OPEN for didtia and crossings, with only the items of
       ``signoff/pending`` open, and SIGNOFF PASS for rgc_core and postamp. The tables of rows
       and the README's results table are from this run.
   * - DS
     - ``make datasheet`` on commit 0448c48, whose circuit is that of 57ee365:
       ``signoff sim signoff/didtia.toml`` ac and psr at the four corners, noise and eye at tt.
   * - CI2
     - ``.ci/run`` on a clean clone of commit ecd1917 on 2026-12-23 with an empty HOME, with the
       quiet rail, the second range and the redrawn core. Crossings ended SIGNOFF OPEN with only
       the items of ``signoff/pending`` open, didtia's rows were open only on that list, and its
       faults check failed on the CV fault, whose patch no longer applied. Commit 050583a then
       drew MQ in wider fingers and solved the transient decks with KLU, for CPU, which moved
       psr by up to 0.2 dB, and bad8ad2 drew MQ back in its 395 fingers (mismatch draws).
   * - DS2
     - ``make datasheet`` on commit 411d72d: as DS, and ac and psr in range high at 0.6 and
       1.0 pF at the four corners.
   * - X3
     - ``signoff run signoff/crossings.toml`` on commit 3a48567, whose circuit is that of CI2,
       at the five crossings (SIGNOFF OPEN, with only the items of ``signoff/pending`` open).
       The crossings columns are from this run.

The tables that name run CI or DS are from the circuit before the quiet rail and the second
range, and were not redone. The second range, the supply rejection, the pass band and the plots
are from runs CI2 and DS2.

Rows of the specification:

.. list-table::
   :header-rows: 1
   :widths: 30 20 10 14 14 12

   * - Row
     - Limit
     - Typical (tt)
     - Worst (corner)
     - Source, runs
     - State
   * - zt_100m, differential transimpedance at 100 MHz, extracted core
     - at least 56 dBOhm
     - 57.1
     - 56.7 (ff_cold)
     - both blocks extracted, CI
     - met at the four corners, missed at three crossings (Crossings)
   * - bw, -3 dB bandwidth with 0.3 pF, extracted core
     - at least 2.0 GHz
     - 2.64
     - 2.38 (ss_hot)
     - both blocks extracted, CI
     - met
   * - noise, input-referred noise, 10 MHz to 2.5 GHz, averaged
     - at most 20 pA/rtHz
     - 15.9
     - 17.3 (ss_hot)
     - both blocks extracted, CI
     - met
   * - offset, differential output offset, loop settled, no trim, mean and 3 sigma
     - within +-10 mV, mean and 3 sigma of 30 samples at tt
     - 0.290 (mean)
     - 5.96 (tt)
     - both blocks extracted, schematic mismatch, CI
     - met
   * - eye, vertical eye opening, PRBS7 at 2.5 Gb/s, over 100 MHz gain times 50 uA
     - at least 0.6
     - 0.988
     - 0.982 (ss_cold)
     - both blocks extracted, CI
     - met
   * - dc_zt, DC transimpedance from two test-current codes, loop held, against the 100 MHz gain
     - within +-1.5 dB
     - -1.01
     - -1.09 (ss_hot)
     - both blocks extracted, gate netlist, CI
     - met
   * - idd, supply current in normal mode, test DAC off
     - at most 14 mA at tt
     - 9.52
     - 9.52 (tt)
     - both blocks extracted, CI
     - met
   * - function_tt, whole circuit recovers PRBS7 at 2.5 Gb/s, typical
     - at most 0 at tt
     - 0
     - 0 (tt)
     - both blocks extracted, CI
     - met
   * - function, whole circuit recovers PRBS7 at 2.5 Gb/s
     - at most 0
     - 0
     - 0 (tt)
     - both blocks extracted, CI
     - met
   * - loop_pm, offset-cancellation loop phase margin
     - at least 60 deg
     - 79.1
     - 78.1 (ff_cold)
     - both blocks extracted, CI
     - met
   * - startup, bias start-up after the supply ramp ends
     - at most 5 us, ramp_us 1 and 100
     - 
     - 0.218 (ss_hot ramp_us=1)
     - both blocks extracted, CI
     - met
   * - model_bw, model against transistors on -3 dB bandwidth
     - within +-10 %
     - -0.837
     - -2.53 (ff_cold)
     - model fitted to the blocks, CI
     - met
   * - logic_bench, sequencer self-checking bench in ngspice, failures
     - at most 0 at tt
     - 0
     - 0 (tt)
     - model with the Verilated sequencer, CI
     - met
   * - logic_checks, sequencer self-checking bench in ngspice, checks made
     - at least 8 at tt
     - 35.0
     - 35.0 (tt)
     - model with the Verilated sequencer, CI
     - met
   * - logic_reset, unknown output bits after reset
     - at most 0 at tt
     - 0
     - 0 (tt)
     - gate netlist or flow, CI
     - met
   * - logic_reset_bits, output bits checked after reset
     - at least 5 at tt
     - 6.00
     - 6.00 (tt)
     - gate netlist or flow, CI
     - met
   * - flow_violations, routing, antenna and unrouted-net violations of the sequencer
     - at most 0 at tt
     - 0
     - 0 (tt)
     - gate netlist or flow, CI
     - met
   * - flow_setup, worst setup slack, slow and fast, 5% derate
     - at least 0 ns at tt
     - 6.14
     - 6.14 (tt)
     - gate netlist or flow, CI
     - met
   * - flow_hold, worst hold slack, slow and fast, 5% derate
     - at least 0 ns at tt
     - 0.123
     - 0.123 (tt)
     - gate netlist or flow, CI
     - met

Rows of the project's own (``signoff/didtia.toml``):

.. list-table::
   :header-rows: 1
   :widths: 30 20 10 14 14 12

   * - Row
     - Limit
     - Typical (tt)
     - Worst (corner)
     - Source, runs
     - State
   * - op_vx, input node X of the signal half, 20 mV inside 0.30 to 0.60 V
     - 0.32 to 0.58 V
     - 0.473
     - 0.571 (ff_cold)
     - both blocks extracted, CI
     - met
   * - op_vg_headroom, supply less the common-gate device's gate G, 20 mV above 0.05 V
     - at least 0.07 V
     - 0.148
     - 0.132 (ss_hot)
     - both blocks extracted, CI
     - met
   * - op_va_headroom, auxiliary drain A less VDSAT of MB, 20 mV above 0.1 V
     - at least 0.12 V
     - 0.281
     - 0.159 (ss_hot)
     - both blocks extracted, CI
     - met
   * - op_drain, lower of d_sig and d_ref, 20 mV above 0.75 V
     - at least 0.77 V
     - 0.887
     - 0.828 (ss_hot)
     - both blocks extracted, CI
     - met
   * - op_output_cm, output common mode for the limiting amplifier's NMOS input, 20 mV above 0.75 V
     - at least 0.77 V
     - 0.899
     - 0.789 (ss_hot)
     - both blocks extracted, CI
     - met
   * - op_output_headroom, supply less the output common mode, which the offset OTA's input pair needs, 20 mV above 0.18 V
     - at least 0.2 V
     - 0.296
     - 0.246 (ss_cold)
     - both blocks extracted, CI
     - met
   * - op_x, x = VX (gm/ID)(1 + gmb/gm) of the common-gate device
     - at least 10
     - 6.63
     - 5.59 (ss_hot)
     - both blocks extracted, CI
     - missed, on signoff/pending
   * - op_saturation, least vds - vdsat of M1, MB, the post-amplifier pair and its tail, 20 mV above 0
     - at least 0.02 V
     - 0.0823
     - 0.0240 (ss_hot)
     - both blocks extracted, CI
     - met
   * - offset_light, output offset at 50 uA of DC photocurrent, loop settled, mean and 3 sigma
     - within +-10 mV, mean and 3 sigma of 30 samples at tt
     - 0.332 (mean)
     - 6.00 (tt)
     - both blocks extracted, schematic mismatch, CI
     - met
   * - eye_start_offset, magnitude of the output offset at the start of the pattern
     - at most 1 mV
     - 0.0672
     - 0.125 (ss_cold)
     - both blocks extracted, CI
     - met
   * - eye_corr_drift, magnitude of the drift of corr over the pattern
     - at most 0.2 mV
     - 0.0238
     - 0.0567 (ff_cold)
     - both blocks extracted, CI
     - met
   * - hold_drift, output drift over 2 ms of hold at code 6, clock stopped
     - at most 0.5 mV
     - 0.0012
     - 0.0043 (ff_cold)
     - both blocks extracted, gate netlist, CI
     - met
   * - release_kick, largest step of corr - cref within 300 ns of hold falling after RELEASE
     - at most 1 mV
     - 0.254
     - 0.307 (ss_cold)
     - both blocks extracted, gate netlist, CI
     - met
   * - release_sequence, fall of hold across RELEASE, which the release kick depends on
     - at least 0.9 V
     - 1.20
     - 1.08 (ss_hot)
     - both blocks extracted, gate netlist, CI
     - met
   * - test_exit, output 10 us after test_en falls, against its dark value before test mode
     - at most 1 mV
     - 0.0055
     - 0.0168 (ss_hot)
     - both blocks extracted, gate netlist, CI
     - met
   * - steer_gain, magnitude of the output offset's slope against corr
     - at least 0.3 V/V
     - 0.511
     - 0.497 (ss_hot)
     - both blocks extracted, CI
     - met
   * - corr_window, margin of the corr range for +-80 mV of correction inside the OTA's swing
     - at least 0 V
     - 0.190
     - 0.143 (ss_cold)
     - both blocks extracted, CI
     - met
   * - op_bleed_saturation, least |vds| - |vdsat| of the post-amplifier's bleeds MPP and MPN, 20 mV above 0
     - at least 0.02 V
     - 0.0256
     - 0.0042 (ss_hot)
     - both blocks extracted, CI
     - missed, on signoff/pending
   * - noise_margin, input-referred noise, 10 MHz to 2.5 GHz, averaged, 10% under the specification's limit
     - at most 18 pA/rtHz
     - 15.9
     - 17.3 (ss_hot)
     - both blocks extracted, CI
     - met at the four corners, missed at ffhl_bcs and tthl (Crossings)
   * - hold_drift_mismatch, output drift over 2 ms of hold at code 6, mean and 3 sigma
     - at most 0.5 mV, mean and 3 sigma of 30 samples at ss_hot
     - 0.0094 (mean)
     - 0.0262 (ss_hot)
     - both blocks extracted, schematic mismatch, CI
     - met
   * - release_kick_mismatch, largest step of corr - cref within 300 ns of hold falling, mean and 3 sigma
     - at most 1 mV, mean and 3 sigma of 30 samples at tt
     - 2.31 (mean)
     - 6.47 (tt)
     - both blocks extracted, schematic mismatch, CI
     - missed, on signoff/pending
   * - startup_final, bias current 20 us after release from the zero-current state, over its operating point
     - 0.9 to 1.1, ramp_us 1 and 100
     - 
     - 1.000 (ss_cold ramp_us=1)
     - both blocks extracted, CI
     - met
   * - startup_leg, start-up from the zero-current state by the start-up leg, ahead of leakage alone (2.2 us at ss_hot)
     - at most 1 us, ramp_us 1 and 100
     - 
     - 0.218 (ss_hot ramp_us=1)
     - both blocks extracted, CI
     - met
   * - op_va_headroom_mismatch, auxiliary drain A less VDSAT of MB, every mismatch sample
     - at least 0.1 V in each of 30 samples at ss_hot
     - 0.151 (mean)
     - 0.127 (ss_hot, sample 17)
     - both blocks extracted, schematic mismatch, CI
     - met
   * - op_vx_mismatch, input node X of the signal half, every mismatch sample
     - 0.3 to 0.6 V in each of 30 samples at ss_cold
     - 0.339 (mean)
     - 0.337 (ss_cold, sample 23)
     - both blocks extracted, schematic mismatch, CI
     - met
   * - op_saturation_mismatch, least vds - vdsat of M1, MB, the post-amplifier pair and its tail, every mismatch sample
     - at least 0 V in each of 30 samples at ss_hot
     - 0.0228 (mean)
     - 0.0198 (ss_hot, sample 2)
     - both blocks extracted, schematic mismatch, CI
     - met
   * - op_output_cm_mismatch, output common mode for the limiting amplifier's NMOS input, mean and 3 sigma
     - at least 0.75 V, mean and 3 sigma of 30 samples at ss_hot
     - 0.787 (mean)
     - 0.771 (ss_hot)
     - both blocks extracted, schematic mismatch, CI
     - met
   * - dc_zt_mismatch, DC transimpedance from codes 1 and 6, loop held, against the 100 MHz gain, mean and 3 sigma
     - within +-1.5 dB, mean and 3 sigma of 30 samples at ss_hot
     - -1.09 (mean)
     - -1.18 (ss_hot)
     - both blocks extracted, schematic mismatch, CI
     - met
   * - dc_zt_margin, DC transimpedance from codes 1 and 6, loop held, against the 100 MHz gain, mean and 3 sigma, 0.3 dB inside the limit
     - within +-1.2 dB, mean and 3 sigma of 30 samples at ss_hot
     - -1.09 (mean)
     - -1.18 (ss_hot)
     - both blocks extracted, schematic mismatch, CI
     - met
   * - psr, largest gain from the ripple at the IP's vdd pin to the differential output, 1 MHz to 5 GHz, no light
     - at most -12 dB
     - -16.0
     - -15.6 (ss_hot)
     - both blocks extracted, CI
     - met
   * - overload, largest output departure from dark, from 100 ns to 1 us after a 1 mA pulse of 20 ns
     - at most 5 mV
     - 7.39
     - 10.1 (ff_cold)
     - both blocks extracted, CI
     - missed, on signoff/pending
   * - overload_drive, output swing during the 1 mA pulse, which shows that the pulse overloads the front end
     - at least 300 mV
     - 465
     - 418 (ss_cold)
     - both blocks extracted, CI
     - met
   * - model_zt, transimpedance at 100 MHz of the model fitted to the blocks, against the specification's limit
     - at least 56 dBOhm
     - 57.1
     - 56.7 (ff_cold)
     - model fitted to the blocks, CI
     - met

The transimpedance dips 1.0 to 1.4 dB below its 100 MHz figure near 2 to 3 MHz, where the
RGC's couplings hand over, and its lowest point is 56.7 dBOhm (ss_hot, 1.9 MHz, DS). The
input-referred noise density falls from 45 pA/rtHz at 10 MHz to 16.1 pA/rtHz near 630 MHz and
rises again towards 2.5 GHz (tt, DS). The row judges its average over the band.

Second photodiode range
-----------------------

With ``range`` high the front end serves a photodiode of 0.6 to 1.0 pF at 2.5 Gb/s. Each RGC
half adds 20 of MB's fingers with their own load leg on the quiet rail, which lowers the noise
that MB's voltage noise makes on the larger input capacitance. M1, RD, RS and the drains keep
their current, so the operating points of X, d_sig and d_ref do not move, and the supply
current rises by about 2 mA. The band at 1.0 pF is set by the photodiode's own 50 Ohm, so the
range is specified at 0.7 of the bit rate there. ``range`` is static. A toggle in operation, with
the loop closed, leaves the output within 1 mV of its settled offset 20 us later. Every row
below is the project's own, judged in range high on the extracted core (run CI2, and X3 for
the crossings).

.. list-table::
   :header-rows: 1
   :widths: 36 18 16 16 14

   * - Row, range high
     - Limit
     - Worst (corner)
     - Crossings worst
     - State
   * - -3 dB bandwidth, range high, 1.0 pF
     - at least 1.75 GHz
     - 1.85 (ss_hot)
     - 1.80 (ffhl)
     - met
   * - -3 dB bandwidth, range high, 0.6 pF
     - at least 2.0 GHz
     - 2.18 (ss_hot)
     - 2.13 (ffhl)
     - met
   * - Peaking, range high, 0.6 pF
     - at most 1 dB
     - 0.617 (ss_cold)
     - 0.182 (ffhl)
     - met
   * - Transimpedance at 100 MHz, range high, 0.6 and 1.0 pF
     - at least 56 dBOhm
     - 56.6 (ff_cold)
     - 54.8 (ffhl_bcs)
     - met at the corners, missed at three crossings
   * - Transimpedance margin, range low, 0.3 pF
     - at least 56.5 dBOhm
     - 56.6 (ff_cold)
     - 54.9 (ffhl_bcs)
     - met at the corners, missed at three crossings
   * - Transimpedance margin, range high
     - at least 56.5 dBOhm
     - 56.6 (ff_cold)
     - 54.8 (ffhl_bcs)
     - met at the corners, missed at three crossings
   * - Input noise, range high, 1.0 pF
     - at most 25 pA/rtHz
     - 24.3 (ss_hot)
     - 25.4 (ffhl_bcs)
     - met at the corners, missed at ffhl_bcs
   * - Eye, range high, 1.0 pF, over 100 MHz gain times 50 uA
     - at least 0.6
     - 0.981 (ss_cold)
     - not run there
     - met
   * - PRBS7 bit errors, range high, 1.0 pF
     - 0
     - 0 (tt)
     - not run there
     - met
   * - DC transimpedance, range high
     - within +-1.5 dB
     - -1.05 (ss_hot)
     - -1.02 (tthl)
     - met
   * - Loop phase margin, range high
     - at least 60 deg
     - 78.1 (ff_cold)
     - 77.9 (sshc)
     - met
   * - Supply current, range high (tt)
     - at most 14 mA
     - 11.2 (tt)
     - not run there
     - met
   * - Supply to output, range high, 0.6 pF
     - at most -12 dB
     - -15 (ss_hot)
     - -15.4 (sshc)
     - met
   * - Supply to output, range high, 1.0 pF
     - at most -12 dB
     - -14 (ss_hot)
     - -14.1 (ffhl)
     - met
   * - Output 20 us after a range toggle
     - within 1 mV
     - 0.00031 (ss_hot)
     - not run there
     - met
   * - Model against transistors on bandwidth, range high
     - within +-10%
     - 1.22 (ss_hot)
     - not run there
     - met
   * - Supply to output, range low, 0.3 pF
     - at most -12 dB
     - -14.7 (ss_cold)
     - -14.2 (sshc)
     - met
   * - -3 dB bandwidth, range high, 1.0 pF (stretch)
     - at least 1.9 GHz
     - 1.85 (ss_hot)
     - 1.80 (ffhl)
     - missed


The pass band in both ranges, from the ac bench (run DS2): the least and greatest gain from
1 MHz to the band edge, and the low corner, where the offset loop takes the gain 3 dB under its
100 MHz figure. Below the couplings the stage is a plain common gate, so the band sits lowest
near 1 MHz.

.. list-table::
   :header-rows: 1

   * - Corner
     - Range low, 0.3 pF
     - Range high, 0.6 pF
     - Range high, 1.0 pF
     - Low corner
   * - tt
     - 54.5 to 57.5 dBOhm
     - 54.2 to 57.3 dBOhm
     - 54.1 to 57.0 dBOhm
     - 167 kHz
   * - ss_cold
     - 55.0 to 58.4 dBOhm
     - 54.9 to 58.2 dBOhm
     - 55.1 to 57.8 dBOhm
     - 151 kHz
   * - ss_hot
     - 54.7 to 57.7 dBOhm
     - 
     - 54.4 to 57.1 dBOhm
     - 122 kHz
   * - ff_cold
     - 53.8 to 57.0 dBOhm
     - 54.0 to 57.0 dBOhm
     - 53.8 to 57.0 dBOhm
     - 227 kHz

The low corner moves by less than 2 kHz with the range. Where the low-frequency dip is shallower
than the roll-off, the least gain is read just inside the band edge (0.6 pF at ss_hot, 2.1 GHz).

Plots
-----

The five plots were drawn by ``make datasheet`` (``doc/datasheet.gp``, gnuplot) from run DS2,
with both drawn blocks extracted. Each carries the commit of its run in its lower right corner. In the
transimpedance and supply plots the dashed lines are the limits.

.. figure:: transimpedance.png

   Differential transimpedance at the four corners, ac bench (``make datasheet``, run DS2).

.. figure:: transimpedance_range.png

   Differential transimpedance in range high at the four corners, 1.0 pF solid and 0.6 pF
   dashed, ac bench (``make datasheet``, run DS2).

.. figure:: noise.png

   Input-referred noise density at tt and its average over 10 MHz to 2.5 GHz, noise bench
   (``make datasheet``, run DS2).

.. figure:: eye.png

   PRBS7 at 2.5 Gb/s and 50 uA at tt, two bit periods overlaid, with the sampling instants that
   the eye measurement chose, eye bench (``make datasheet``, run DS2).

.. figure:: supply_rejection.png

   Gain from the ripple at the vdd pin to the differential output at the four corners, 0.3 pF
   in range low solid and 1.0 pF in range high dashed, psr bench (``make datasheet``, run DS2).

.. figure:: rgc_core.png

   The drawn core, 174 um by 280 um, by ``make layout-png`` (``layout/png.py``, KLayout) from
   the GDS, which ``make datasheet`` calls too. ``layout.rst`` describes it.

.. figure:: postamp.png

   The drawn post-amplifier, 87 um by 87 um, by ``make layout-png`` from the GDS.

Drawn post-amplifier
--------------------

The post-amplifier is drawn like the core and every bench simulates it extracted. Its wiring
adds the capacitances below (``signoff extract signoff/postamp.toml postamp`` on 6399ad4,
capacitance only), which come on top of the devices' own. About 7 fF of each output's figure
is the coupling between outp and outn.

.. list-table::
   :header-rows: 1

   * - Net
     - Wiring capacitance
   * - outp, outn
     - 35.0 fF, 35.1 fF
   * - dsig, dref (the pair's gates)
     - 5.7 fF, 6.5 fF
   * - tail
     - 151 fF

Drawn, the block takes the front end's bandwidth at tt from 2.80 GHz with its schematic to
2.64 GHz (``make pex``, and ``scripts/sim.tcl ac`` with only the core extracted, on
3ad8c1b). Its own gain at 100 MHz, from dsig - dref to outp - outn
into the limiting amplifier's input, is 8.43 dB at ss_hot and 9.42 dB at ff_cold, against
8.2 and 9.0 dB, which the core's figure at the same corner needs for 56 dBOhm
(``signoff/postamp.toml``).

Supply rejection
----------------

The supply-to-output row is the project's own, at most -12 dB from 1 MHz to 5 GHz with no
light, and the ripple is taken at the IP's own vdd pin, since the supply network in front of it
filters the source above 3 GHz (design review R4-1). RB and RB1 of both halves hang from a
quiet rail, so the auxiliary drain and the common-gate device's gate do not follow the supply in
the band, and the ripple no longer reaches the output through the photodiode (design review
R6-1). The reference filter makes d_ref take the supply as d_sig does. The gain is under -32 dB
at 1 MHz and peaks between 2 and 3.2 GHz. The figures are from the psr bench at every corner
and crossing in both ranges (``signoff sim``, both blocks extracted, commit 050583a):

.. list-table::
   :header-rows: 1

   * - Corner
     - 0.3 pF, range low
     - 0.6 pF, range high
     - 1.0 pF, range high
   * - tt
     - -15.1 dB at 2.22 GHz
     - -15.8 dB at 2.80 GHz
     - -14.6 dB at 2.64 GHz
   * - ss_cold
     - -14.6 dB at 1.98 GHz
     - -15.2 dB at 2.49 GHz
     - -14.8 dB at 2.49 GHz
   * - ss_hot
     - -14.6 dB at 2.22 GHz
     - -14.9 dB at 2.49 GHz
     - -13.8 dB at 2.35 GHz
   * - ff_cold
     - -15.3 dB at 2.10 GHz
     - -17.2 dB at 2.97 GHz
     - -16.1 dB at 3.15 GHz
   * - ffhl (crossing)
     - -15.6 dB at 2.22 GHz
     - -15.8 dB at 2.49 GHz
     - -13.9 dB at 2.35 GHz
   * - sshc (crossing)
     - -14.1 dB at 2.35 GHz
     - -15.2 dB at 2.97 GHz
     - -15.0 dB at 3.15 GHz

Every corner meets the row in both ranges, and none meets the -20 dB that the design aims for
(F43, F53). The eye with a supply sine at the pin was last run on the circuit before the rail
(0.944 at tt with 5 mV peak at 3.74 GHz, design review R4-1) and was not rerun.

Overload recovery
-----------------

After a 1 mA photocurrent pulse of 20 ns from dark, the output should be back within 5 mV of
its dark value from 100 ns to 1 us after the pulse. The pulse swings the output by 418 to
465 mV, so the front end is overloaded. The error is (run CI):

.. list-table::
   :header-rows: 1

   * - Corner
     - Largest error, 100 ns to 1 us after the pulse
   * - tt
     - 7.4 mV
   * - ss_cold
     - 8.0 mV
   * - ss_hot
     - 6.5 mV
   * - ff_cold
     - 10.1 mV
   * - ffhl (crossing)
     - 7.6 mV
   * - sshc (crossing)
     - 10.4 mV

The row is missed and stays on ``signoff/pending``. Two stores remain: the ring of the RGC's
coupling shelf, which a higher x of M1 would shorten (row op_x), and the step of corr after the
overload fills the loop's sense filters. Three attempts (F12) did not meet 5 mV at ff_cold.
A receiver should therefore allow up to 10.4 mV of output error from 100 ns to 1 us after such
an overload, on top of the offset.

Crossings
---------

The crossings are corners that the specification's ranges allow but the four corners do not
cover: ffhl (fast MOS, 1.08 V, 85 C, wcs passives), sshc (slow MOS, 1.32 V, -20 C, bcs
passives), ffhl_bcs and ffcl_bcs (fast MOS, 1.08 V, 85 and -20 C, bcs passives) and tthl
(typical MOS and passives, 1.08 V, 85 C). ``signoff/crossings.toml`` runs the front end's short
benches there with both drawn blocks extracted.

.. list-table::
   :header-rows: 1
   :widths: 40 24 20 16

   * - Row
     - Limit
     - Worst (crossing)
     - Run
   * - zt_100m
     - at least 56 dBOhm
     - 54.9 (ffhl_bcs), missed, on signoff/pending
     - X3
   * - bw
     - at least 2.0 GHz
     - 2.32 (ffhl)
     - X3
   * - noise
     - at most 20 pA/rtHz
     - 18.9 (ffhl_bcs)
     - X3
   * - loop_pm
     - at least 60 deg
     - 77.9 (sshc)
     - X3
   * - startup
     - at most 5 us, ramp_us 1 and 100
     - 0.211 (ffhl ramp_us=1)
     - X3
   * - dc_zt
     - within +-1.5 dB
     - -1.06 (tthl)
     - X3
   * - psr
     - at most -12 dB
     - -14.2 (sshc)
     - X3
   * - overload
     - at most 5 mV
     - 10.4 (sshc), missed, on signoff/pending
     - X3
   * - startup_leg
     - at most 1 us, ramp_us 1 and 100
     - 0.211 (ffhl ramp_us=1)
     - X3
   * - op_vx
     - 0.32 to 0.58 V
     - 0.499 (sshc)
     - X3
   * - op_vg_headroom
     - at least 0.07 V
     - 0.128 (ffcl_bcs)
     - X3
   * - op_va_headroom
     - at least 0.12 V
     - 0.143 (ffhl_bcs)
     - X3
   * - op_drain
     - at least 0.77 V
     - 0.776 (ffhl)
     - X3
   * - op_output_cm
     - at least 0.77 V
     - 0.775 (ffhl_bcs)
     - X3
   * - op_output_headroom
     - at least 0.2 V
     - 0.254 (ffcl_bcs)
     - X3
   * - op_saturation
     - at least 0.02 V
     - 0.0285 (tthl)
     - X3
   * - op_bleed_saturation
     - at least 0.02 V
     - -0.00664 (ffhl_bcs), missed, on signoff/pending
     - X3
   * - noise_margin
     - at most 18 pA/rtHz
     - 18.9 (ffhl_bcs), missed, on signoff/pending
     - X3
   * - op_drain_mismatch
     - at least 0.75 V in each of 30 samples at ffhl
     - 0.771 (ffhl, sample 21)
     - X3
   * - steer_gain
     - at least 0.3 V/V
     - 0.476 (ffcl_bcs)
     - X3
   * - corr_window
     - at least 0 V
     - 0.136 (ffcl_bcs)
     - X3
   * - hold_drift_mismatch
     - at most 0.5 mV, mean and 3 sigma of 30 samples at ffhl
     - 0.348 (ffhl)
     - X3

ffhl is the hardest case for the band and for the drains, which sit 26 mV above their 0.75 V
budget there. The low supply with bcs or typical resistors is the hardest case for the gain.
The transimpedance is 54.90 dBOhm at ffhl_bcs, 55.38 at ffcl_bcs and 55.95 at tthl (54.83 in
range high at ffhl_bcs, run X3), under the 56 dBOhm limit, because at 1.08 V the output common
mode and the drains leave no drop for larger loads, and the gain follows rppd
(``failures.rst``, F55).

Mismatch
--------

Mismatch is drawn by signoff with fixed seeds, 30 samples at the corner where each row is
judged (run CI). The figures are in the results table. In short:

* The output offset is 0.29 mV on average at tt, and mean and 3 sigma reach 6.0 mV against
  10 mV, at 50 uA of DC light too. The loop leaves the offset OTA's own input offset at the
  output, so its input pair sets most of it.
* X stays at 0.337 V or more at ss_cold, the drains at 0.773 V or more at ffhl, and the least
  saturation margin at ss_hot is 19.8 mV, in every sample. The output common mode at ss_hot is
  0.771 V at mean less 3 sigma, and A keeps at least 0.127 V over VDSAT of MB.
* The DC transimpedance of the test mode, read from the replica DAC at ss_hot, is -1.09 dB on
  average and -1.18 dB at 3 sigma, 0.32 dB inside its +-1.5 dB.
* The hold drift stays inside 0.5 mV, with 0.026 mV at 3 sigma at ss_hot and 0.348 mV at the
  ffhl crossing (run X3).
* The release kick is not met. When hold falls, corr - cref steps by the offsets of the OTA
  and of its hold buffers, 6.5 mV at 3 sigma at tt against 1 mV. The loop then takes it out at
  its own pace. Sizing trades the kick against the hold drift, and 1 mV needs an auto-zero of
  the hold path, which is not built (F17).

PRBS15 record on the model
--------------------------

PRBS15 is too long for transistors in CI, so it runs on the Verilog-A model (``model/didtia.va``)
fitted to the blocks at tt. ``make eye-long`` drives 50 uA at 2.5 Gb/s through the photodiode
fixture into the model. We ran it on commit 90198cf on 2026-12-23 (``doc/model.rst`` gives the
run and two earlier attempts that failed).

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

The runs of 15 ones and 14 zeros close the eye by 5.5%, and holding the coupling shelf and the
offset loop still removes all of it. By their time constants most of it is the shelf (12.8 ns,
with the current gain 0.92 dB lower at DC). The ratio stays well above the eye row's 0.6.
