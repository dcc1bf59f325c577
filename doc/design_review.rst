Design review
=============

The plan was reviewed before design work by reading and hand calculation, and fixed where a
reviewer could show a failing case. A second reading of the plan added cases R2-1 and R2-2.
Later findings from simulation are added at the end. Each row names the test or run that now
covers it; a row of the project's own configuration (``signoff/didtia.toml``) stays on
``signoff/pending`` while it is unmet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 1
     - With MB's gate on X, VGS(MB) plus VGS(M1) needs 1.14 to 1.39 V at G at ss_cold on a
       1.08 V supply. A long MB fits but puts 0.5 to 1.5 pF on X.
     - Blocks every row at ss_cold
     - Cb couples X to MB's gate, and MB is biased from a replica finger in ``bias``
       through an rppd. X is set by the divider and M1 alone.
     - ``op`` bench at every corner: rows op_vx, op_vg_headroom, op_drain, op_saturation;
       the noise row at ss_hot.
   * - 2
     - With the divider's lower leg on A, A falls 0.9 V from ss_cold at 1.08 V to ff_cold at
       1.32 V, MB enters triode and zt_100m keeps 0.2 to 0.7 dB.
     - Degrades zt_100m at ff_cold
     - Removed by the fix of 1, since MB's current is a mirror copy. A is budgeted at ff_cold
       and at ff with wcs resistors.
     - Row op_va_headroom at every corner, and at the crossings ffhl (ff, 1.08 V, 85 C, wcs)
       and sshc (ss, 1.32 V, -20 C, bcs), which CI runs through ``signoff/crossings.toml``.
   * - 3
     - A steering gain of 0.12 V/V needs +-0.67 V of corr for +-80 mV, beyond a two-stage
       OTA's swing at 1.08 V, so the loop rails under 50 uA of light plus mismatch.
     - Blocks offset and the function under light
     - Steering gain of at least 0.3 V/V, OTA gain-bandwidth near 0.5 MHz, and a corr window.
     - Row offset_light (50 uA DC, 30 samples); ``steer`` bench at every corner: rows
       steer_gain and corr_window.
   * - 4
     - In hold the open-loop OTA rails, the off switch leaks 40 pA to 1 nA at 85 C, the
       output drifts 2 to 50 mV in 2 ms and release kicks corr by about 80 mV.
     - Blocks dc_zt as a tester measures it
     - In hold the OTA follows corr, so the open switch sees millivolts. The switch is at
       least 5 um wide and the hold capacitor at least 5 pF.
     - ``testmode`` bench at every corner: rows hold_drift and release_kick; ``loop`` bench
       with the switch closed inside the loop.
   * - 5
     - test_en falling at code 6 with the clock stopped: masked flops keep code, dac_on and
       hold, which return when test_en rises again.
     - Degrades or blocks the function
     - Every flop is cleared asynchronously while rst_n or test_en is low. Only RELEASE
       waits 16 clocks.
     - Icarus bench ``tb/sequencer_tb.sv`` (make testmode); row test_exit (output 10 us after
       test_en falls).
   * - 6
     - From a dark operating point the PRBS7 mean shifts the output by about 20 mV, which
       decays over 0.8 to 1.6 us and closes a decision at zero.
     - False eye failures, or hours of CPU
     - The operating point is solved with Ipd at the pattern mean, and the pattern starts
       from it.
     - ``eye`` bench: rows eye_start_offset and eye_corr_drift.
   * - 7
     - Cgd1 counts about five times at G, so the poles give about 2.6 GHz at tt and 2.2 GHz
       at ss_hot before extraction.
     - Degrades bw margin
     - Poles budgeted with Miller terms, M1 as small as x allows, RD near 250 Ohm.
     - ``ac`` bench at every corner prints the -3 dB frequencies at A, d_sig and outp.
   * - 8
     - The noise sum left out the photodiode's 50 Ohm, MB's noise over RS and the dummy
       through its filter.
     - Degrades noise margin
     - The plan carries the full sum. MB stays short.
     - ``noise`` bench prints the largest contributors beside the row.
   * - 9
     - Below the couplings the stage is a plain common gate, and with gm1 = 8 mS its DC
       current gain is 1.7 dB below the gain at 100 MHz.
     - Blocks dc_zt
     - x of at least 10 was asked for. See F1 below for what was reached.
     - Row dc_zt at every corner; row op_x.
   * - R2-1
     - The bench divides by a DAC current measured inside the deck, which no tester can see.
       A beta-multiplier current is 0.77 of nominal at ss_cold, so a tester assuming
       nominal current reads about 3 dB low.
     - Blocks dc_zt on silicon
     - ``test_dac`` carries a matched replica DAC with the same code and dac_on, whose
       output is the test port itest. The tester holds itest at the operating X voltage and
       measures its current at codes 1 and 6.
     - ``testmode`` bench takes the DAC current from itest (dac_current_1_ua,
       dac_current_6_ua).
   * - R2-2
     - zt_100m, bw and eye are rows on the extracted core, but the configuration is of kind
       models and the core has no layout yet, so the schematic core is simulated and can
       pass where the layout would not.
     - Could ship a bandwidth miss
     - Not built yet. Once ``rgc_core`` is drawn, it gets its layout key in
       ``signoff/didtia.toml`` and signoff simulates the extracted netlist in ``ac`` and
       ``eye`` at every corner, and fails when it is missing. Until then the figures are
       from the schematic and say so.
     - Listed on ``signoff/pending`` under the drawn core.
   * - L1
     - In hold the OTA follows corr through small buffers (1 um2 inputs), whose offset has a
       sigma of about 5.5 mV. When hold opens, corr can step by that offset, against 1 mV.
     - Degrades the exit from test mode
     - Buffers of 4 um2 (2 by 2 um) halve the kick, to 8.9 mV at 3 sigma on the schematic.
       The OTA's own offset stays in both modes, so 1 mV needs an auto-zero of the hold path,
       which is not built (F17).
     - ``hold`` bench, row release_kick_mismatch (30 samples at tt); ``signoff/pending``.

The post-amplifier's cascodes, bleed sources and cross-coupled pair, the held cref with the
hold buffers, the replica DAC and the beta multiplier's unequal channels changed the plan, and
were reviewed the same way by a reviewer who had no part in them, by hand and with small
decks at the four corners and the two crossings (ffhl is ff at 1.08 V and 85 C with wcs
resistors). It found the cross-coupled pair stable and free of latch-up for pulses and steps
up to 200 uA, the replica DAC within 0.08 dB of the main one, and one operating point and a
clean start of the beta multiplier at every case.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - L2
     - The release kick was read 20 ns after hold opened, while the step of corr peaks near
       100 ns (0.79 mV read against 1.67 mV peak at ss_hot, before the OTA fix of F9). With
       mismatch, out - corr in hold has a sigma of 7.6 mV at tt, and 25 of 30 samples step
       corr by more than 1 mV.
     - Degrades the exit from test mode
     - The bench now issues RELEASE, which drops the DAC at once and hold 16 clocks later, and
       takes the largest excursion of corr within 300 ns of hold falling. Read the same way at
       test_en falling, the 2.7 mV at ss_hot is the loop answering the DAC step still in the
       sense filters, which row test_exit judges. The mismatch part is L1 and stays open,
       since the OTA's own offset enters the kick too.
     - Row release_kick; ``signoff/pending`` (release_kick_mismatch).
   * - L3
     - With mismatch the output common mode has a sigma of about 11 mV, so mean - 3 sigma is
       0.720 V at ffhl and 0.730 V at ss_hot against 0.75 V. MB, the bleed reference MBR and
       its PMOS diode MPD carry most of it.
     - Breaks the output common-mode budget on real parts
     - MB, MBR and MPD are composites of four times the area at the same W/L, and the bleed
       is 40 units a side, which halves the sigma (F15, F16).
     - Row op_output_cm_mismatch (30 samples at ss_hot, 3 sigma).
   * - L4
     - With mismatch corr sits tens of mV from cref (sigma 29 mV), so their leakages no
       longer cancel, and the output drift over 2 ms of hold at ffhl has a 3 sigma of
       0.77 mV against 0.5 mV.
     - Degrades dc_zt as a tester measures it (about 0.12 dB)
     - CH and CR are 20 pF.
     - ``hold`` bench, row hold_drift_mismatch (30 samples at ss_hot, and at ffhl in
       ``signoff/crossings.toml``).
   * - L5
     - The post-amplifier's tail has 8 mV of vds - vdsat at ss_hot in the dark and 0 at
       100 uA of light; one of 30 mismatch samples goes to -1 mV.
     - Loss of common-mode rejection only
     - The pair's VGS is lower (four wide fingers), so the tail node rises. A wider MT barely
       lowers its vdsat in the kit's model (F16).
     - Row op_saturation at every corner; 30 samples at ss_hot by hand (least 15.8 mV).
   * - L6
     - After RELEASE and a new HOLD, dac_on re-enables the DAC's gated bias, whose output
       settles over microseconds: read 0.45 us after code 6, the output still moved 1.25 mV
       over the following 2 ms at ss_hot. ready rises 15 clocks (150 ns) after a change of
       code, well before that.
     - Degrades dc_zt as a tester measures it, right after a new HOLD
     - ready now rises 256 clocks after HOLD (2.56 us at 100 MHz) and still 15 clocks after
       STEP and CLEAR. A command during the long wait does not shorten it. See the note below.
     - Icarus bench ``tb/sequencer_tb.sv`` (make testmode); row logic_bench.

The wait of L6 was chosen from the settling of the DAC current after dac_on rises, measured on
the whole front end (schematic) with ``benches/dac_settle.sp``. The deck holds code 6, raises
hold and then dac_on, releases as RELEASE does, and raises them again 600 ns after RELEASE, as
the testmode bench does. It reads the current through a sense source at the DAC's output. The
runs were ``tclsh scripts/sim.tcl dac_settle mos_ss 1.08 85 res_wcs cap_wcs`` and the same at
-20 C, on commit 5ed511f.

.. list-table::
   :header-rows: 1

   * - Corner
     - DAC current
     - Within 1%
     - Within 0.1%
     - Within 0.01%
     - Output within 0.1 mV
   * - ss_hot, first HOLD
     - 50.5 uA
     - 0.46 us
     - 0.66 us
     - 0.86 us
     -
   * - ss_hot, after RELEASE
     - 50.5 uA
     - 0.48 us
     - 0.68 us
     - 0.88 us
     - 0.57 us
   * - ss_cold, first HOLD
     - 43.7 uA
     - 0.46 us
     - 0.63 us
     - 0.81 us
     -
   * - ss_cold, after RELEASE
     - 43.7 uA
     - 0.45 us
     - 0.62 us
     - 0.80 us
     - 0.52 us

We chose 256 clocks, which is 2.56 us at the fastest tester clock of 100 MHz, about three times
the 0.01% settling at ss_hot. A power of two keeps the counter small. The count grew from 4 to
8 bits, and the sequencer from 67 to 87 cells of sg13g2_stdcell (``build/logic/synth.log``),
or from 762 to 1028 transistors. The testmode bench pays for them in its clocked part: its
first 3.2 us at tt took 21.2 minutes with the old gates and 29.9 with the new ones, run side by
side from the signoff deck. A 128-clock wait (84 cells) took 28.9 minutes, so the time follows
the transistor count rather than the length of the wait, and we kept 256 clocks.
In these decks the output stayed within 0.1 mV of its value at 44 us from 0.57 us after dac_on
rose, so the 1.25 mV of L6, read over 2 ms in the testmode bench, is mostly not the DAC's own
settling. The testmode bench still takes its hold drift from 13 us on.

Review of the front end as built
--------------------------------

A reader who had no part in the design ran short decks of the landed front end at the four
corners and at the crossings, and found the cases R3-1 to R3-7. Their fixes and rows are below.
Figures name their run. The signoff runs simulate the drawn core extracted.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R3-1
     - An AC source on the bench supply reached outp - outn with +3.3 dB near 2 GHz, because
       the reference filter held d_ref on vdd while d_sig rolled off with RD and its own
       capacitance.
     - Degrades the eye under supply noise
     - The reference filter is split: 0.4 pF from d_ref to vss and 2.9 pF to a node ripple,
       fed from vdd by RR (10 Ohm, drawn at RD's length) with 4.4 pF to vss, so d_ref follows
       vdd with d_sig's pole (F10).
     - ``psr`` bench at every corner and at the crossings, row psr (at most -12 dB).
   * - R3-2
     - corr followed vdd by 0.95 at 1 MHz and cref by 0.48, so the steering pair saw 0.61 of
       the ripple (-9 dB at the output).
     - Degrades the output under supply noise
     - Both hold capacitors return to vdd, and cref's divider has ten times its resistance,
       so corr and cref take the ripple alike above the loop's crossover (F11).
     - ``psr`` bench (its gain at 1 MHz is printed beside the row).
   * - R3-3
     - The startup bench passed with the start-up leg removed, because the ramp under uic
       started the beta multiplier by itself.
     - The start-up row proved nothing
     - The bench holds the core in its zero-current state through the ramp and releases it.
       Leakage alone still starts it within 5 us at ss_hot, so a row of the project's own
       asks the leg to start it within 1 us (F13).
     - Rows startup, startup_leg and startup_final at every corner; the planted fault
       ``tests/faults/no_startup.patch`` (entries no_startup and no_startup_leg).
   * - R3-4
     - va_headroom_v had a least of 0.072 V in 30 mismatch samples at ss_hot, from the one
       replica finger that biases MB.
     - The project's row failed on real parts
     - The replica is 16 of MB's own fingers in four stacks of four, with its feed trimmed
       to 41 uA (F14).
     - Row op_va_headroom_mismatch (30 samples at ss_hot, every sample).
   * - R3-5
     - From dark, a 1 mA pulse of 20 ns left -18.7 mV at 27 ns and -7.6 mV at 300 ns.
     - Degrades the first bits after overload
     - Faster couplings (divider at a third, RBB at 0.7) shorten the ring of the coupling
       shelf. The loop's share (corr steps by 15 to 20 mV on the full overload of the sense
       filters) is not mended, since a limiter or a slower pair cost the loop's margin or the
       eye's start offset (F12). The row stays open.
     - ``overload`` bench at every corner, row overload (at most 5 mV from 100 ns to 1 us
       after the pulse); ``signoff/pending``.
   * - R3-6
     - dc_zt had 0.26 dB of margin at ss_hot and no mismatch run.
     - Could break dc_zt on real parts
     - None needed. The ``dczt`` bench (hold forced, codes 1 and 6 held 2 us each, the
       DAC current from the replica port) agrees with the testmode bench within 0.004 dB at
       tt and keeps its margin under mismatch.
     - Row dc_zt_mismatch (30 samples at ss_hot, 3 sigma).
   * - R3-7
     - The bandwidth was lowest at ff, 1.08 V, 85 C with wcs passives, which no CI corner
       covers.
     - Degrades the bw margin and the stretch row
     - The crossings are corners of ``signoff/crossings.toml``, which CI runs with the
       front end's short benches and the drawn core. bw holds 2.0 GHz there. The stretch
       row (2.5 GHz) is missed at ffhl and ss_hot and gates nothing.
     - ``signoff/crossings.toml`` (corners ffhl and sshc).

Each new row was checked once against the slip it must catch, on a copy of the netlists with
``scripts/sim.tcl`` (schematic). With CF returned to vdd as before R3-1, the psr bench gave
+1.1 dB at tt against -18.4 dB. With 1 pF hold capacitors, the hold bench gave 1.32 mV of
drift at ffhl against 0.0002 mV. The start-up rows are checked by the planted fault.

The dc_zt_mismatch row was checked on a copy of the project against a replica DAC drawn at half its
length (Mrsink0 to Mrsink6 at 2 um), which reads 12.5 uA a code at itest for the 8 uA that
inp gets. ``signoff sim signoff/didtia.toml dczt --corner tt`` on that copy gave a dc_zt
error of -4.95 to -4.70 dB over its 30 samples (-5.01 dB at 3 sigma), where the design gives
-1.33 dB at 3 sigma at ss_hot (CI run on 5794c7d), so the row fails.

The fix of R3-2 returns both hold capacitors to vdd, so corr and cref follow the supply
together, and the supply bounce of the sequencer's clock then moved corr against ground in
the testmode bench (release_kick 1.10 mV at ff_cold in the first full run after the fix).
The steering pair sees only corr - cref, so the testmode and hold benches now read the kick
on that difference.

Findings while fitting the model
--------------------------------

The model's fit runs its own noise decks of the core alone, and their spectra showed a fault in
the noise bench of the whole front end.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - M1
     - The noise bench swept 20 points a decade to 2.5 GHz, and ngspice ends such a sweep on
       its last grid point below the stop (2.24 GHz), while the deck divided by the whole
       band. in_avg_pa read 16.71 pA/rtHz at tt where the full band gives 17.75, so the
       row's margin was about 6% smaller than printed (18.2 pA/rtHz at ss_hot in the CI run
       on 5794c7d).
     - Hides a loss of noise margin
     - The sweep is linear, 250 points from 10 MHz to 2.5 GHz exactly. 1000 points gave
       17.74 pA/rtHz at tt, within 0.1% (``signoff sim signoff/didtia.toml noise --corner
       tt``, the three sweeps run in turn on the same tree).
     - ``noise`` bench at every corner and at the crossings, row noise (at most 20
       pA/rtHz).

Review of the front end with its drawn core
-------------------------------------------

A reader who had no part in the design ran short decks on the extracted core at the four
corners and the crossings and found the cases R4-1 to R4-5. A second reading of the plan's
additions (the second range, the limiting amplifier and the drawn blocks) found R5-1 to R5-5.
Figures below are from ``signoff sim`` with both drawn blocks extracted, on commit 1bdfe69
unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R4-1
     - The psr bench divided by the bench's source, which sits behind 0.5 Ohm and 100 pF, so
       it read -13.3 to -16.5 dB where the ripple at the IP's pin gives -9.7 dB at ff_cold
       near 3.7 GHz.
     - The row passed where the circuit missed it
     - The bench divides by v(vdd). The ripple return is the gate of MR, which tracks d_sig's
       MOS capacitance over the corners, and CV (0.36 pF, d_ref to vdd) matches what the
       pair's Cgd brings d_sig from the cascodes (F37, F38). Worst -15.4 dB at sshc, -15.6
       at ss_hot and -16.0 at tt. The -20 dB aim is missed (F43). With a 5 mV peak sine at
       the pin, outside CI, the PRBS7 eye at tt keeps a ratio of 0.944 at 3.74 GHz (tt's worst
       psr frequency) and 0.943 at 3.97 GHz (sshc's), with no bit errors, against 0.988 at tt
       without ripple (copies of the eye deck with the sine on the bench supply, sized for
       4.99 mV at the pin, ``signoff sim ... --corner tt`` on e3c4423, and ``make datasheet``
       on 0448c48).
     - ``psr`` bench at every corner and crossing, row psr (at most -12 dB). The
       planted fault ``tests/faults/cv_missing.patch`` (CV left out of schematic and layout)
       reads -11.3 to -11.6 dB and fails the row.
   * - R4-2
     - The noise budget left out the post-amplifier's bleeds (5.95 pA/rtHz each at ss_hot),
       and the row had 3% of margin (19.4 pA/rtHz).
     - Could break the noise row on real parts
     - The bleeds are degenerated by rppd and moved to L 0.13 um, the pair carries more
       current at a lower RL, and the core's RS is 17% longer (F30 to F33). 17.27 pA/rtHz at
       ss_hot and 17.07 at ffhl. ``design.rst`` gives the sum by term.
     - Row noise_margin (at most 18 pA/rtHz) at every corner and crossing, stretch row
       noise_aim (17.5). The planted fault ``tests/faults/bleed_undegenerated.patch``
       (degeneration left out of schematic and layout) read 18.31 pA/rtHz at ss_hot before
       the core's longer RS, and 17.86 after it, so row noise_margin no longer catches it.
       The miss is listed on ``signoff/pending`` (F44).
   * - R4-3
     - X was 0.3015 V at ss_cold (4 of 30 samples under 0.30 V), the lower drain 0.756 V at
       ffhl, the least saturation margin 20 mV at ss_hot, and dc_zt -1.33 dB at 3 sigma.
     - Could break the X window and the DAC's compliance on real parts
     - G and RS moved together (R5-2). X is 0.339 V at ss_cold (least of 30 samples
       0.337 V), the lower drain 0.777 V at ffhl (least of 30 samples 0.773 V), the least
       saturation margin 24.0 mV at ss_hot (least of 30 samples 19.8 mV), and dc_zt -1.184 dB
       at 3 sigma at ss_hot. The post-amplifier's bleeds, which no row read before, keep only
       4.2 mV at ss_hot and ffhl (F35).
     - Op rows with 20 mV of margin at every corner and crossing; rows op_vx_mismatch
       (ss_cold), op_drain_mismatch (ffhl), op_saturation_mismatch (ss_hot) with 30 samples;
       dc_zt_margin (at most 1.2 dB at 3 sigma). op_bleed_saturation stays on
       ``signoff/pending``.
   * - R4-4
     - Supply current was 10.2 mA at ff_cold against the 9 mA aim.
     - Minor
     - None needed for the 14 mA limit. The quieter post-amplifier draws more: 9.52 mA at tt
       (``signoff sim ... supply --corner tt`` on e3c4423), so the aim is missed at every corner.
       The second range and the limiting amplifier must not push tt past 14 mA.
     - Row idd at tt.
   * - R4-5
     - A command on the clock right after HOLD was dropped without notice.
     - Minor
     - The sequencer takes it as if held: STEP gives code 1 with dac_on, and RELEASE keeps
       dac_on low and drops hold 16 clocks later (95 cells).
     - Icarus bench ``tb/sequencer_tb.sv`` (make testmode), which fails 4 of its 30 checks on
       the former RTL; rows logic_bench and logic_reset.
   * - R5-1
     - Referred to the pin, psr failed at three corners as built.
     - The row would have failed on landing
     - As R4-1. psr in range high is judged at 0.6 and 1.0 pF (R6-1).
     - As R4-1, and rows range_psr_0p6 and range_psr_1p0.
   * - R5-2
     - X and the drains could not both gain 20 mV by G alone, and the drains have no room
       for more M1 current.
     - Blocks R4-3 and a range that switches M1
     - RB2 from 66 to 90 um (G at 0.87 of vdd) and RS from 5 to 5.9 um (about 400 Ohm) in both
       halves, which keeps zt and raises x to 5.59 at ss_hot. A range keeps M1's current.
     - As R4-3.
   * - R5-3
     - 2.0 GHz at 1.0 pF is out of reach by input conductance.
     - Blocks the second range's first budget
     - The range is budgeted for 2.5 Gb/s: at least 1.75 GHz at 1.0 pF, and 2.0 GHz with at
       most 1 dB of peaking at 0.6 pF. Built with MB units switched in both halves (R7-1 to
       R7-3).
     - Rows range_bw_1p0, range_bw_0p6, range_peaking_0p6, range_eye_1p0 at every corner, and
       the first three at every crossing.
   * - R5-4
     - The limiter's first budgets do not fit 1.08 V rppd stages.
     - Blocks the limiter's rows
     - The limiter's gain is set from the swing. Not built yet.
     - ``signoff/pending`` (la).
   * - R5-5
     - An offset loop that senses the limiter's output has no stable setting.
     - Blocks the loop's margin and the range toggle
     - The front-end loop stays, and the limiter gets its own loop. Not built yet.
     - ``signoff/pending`` (la).

The op rows were checked once against the slip of moving only one of G and RS, on copies of
the netlists with every block schematic (``scripts/sim.tcl op`` on e3c4423). With RB2 back at
66 um, X at ss_cold fell from 0.341 to 0.312 V, under op_vx's 0.32 V. With RS back at 5 um,
the lower drain at ffhl fell from 0.776 to 0.734 V, under op_drain's 0.77 V and under 0.75 V.

Findings while joining the blocks
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - J1
     - The quieter post-amplifier has a lower RL, and with both blocks extracted the
       transimpedance at ff_cold is 56.67 dBOhm (57.08 at tt), 0.67 dB above the limit where
       the plan kept about 1 dB (``make datasheet`` on 0448c48).
     - Degrades the zt margin
     - None yet. Longer loads (RL at 3.1 um gives about 0.6 dB more) cost the output common
       mode's margin at ffhl (0.776 V against 0.77 V) and bandwidth, which the second range
       and the limiting amplifier's load will also draw on.
     - Row zt_100m at every corner and crossing; rows post_gain_100m and
       post_gain_100m_fast on the block alone.

Review of the restored margins and the drawn post-amplifier (R6)
----------------------------------------------------------------

A reader who had no part in the design read the changed circuits, benches and rows, ran
single-corner decks on the extracted netlists, and worked the planned range and limiter
through the circuit as built. R6-2 and R6-4 concern the limiting amplifier, which is not built
yet, and stay with it on ``signoff/pending`` (la).

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R6-1
     - A followed vdd under RB, G followed A through Cc, and X carried about -17 dB of the
       pin's ripple in both halves. The signal half drew it through the photodiode into d_sig
       and the dummy did not, so psr read -15.4 dB at 0.3 pF, -6.2 at 0.6 pF and -2.1 at
       1.0 pF (both blocks extracted, worst of five corners).
     - Blocks psr in range high, thin in the normal range
     - RB and RB1 of both halves hang from a quiet rail vq (RQ about 5 Ohm, MQ about 90 pF of
       gate, 0.35 GHz), and the reference filter was re-derived: RG in series with CG, and CH
       (0.17 pF to vss) for the drawn core's wiring (F45 to F47, F53). psr no longer rests on
       the photodiode. See ``design.rst`` for psr at 0.3, 0.6 and 1.0 pF before and after.
     - Rows psr at every corner and crossing at 0.3 pF, range_psr_0p6 and range_psr_1p0 in
       range high.
   * - R6-3
     - zt_100m kept 0.67 dB at ff_cold (56.67 dBOhm).
     - Degrades the zt margin
     - The rail and the range change neither RD nor the post-amplifier, and the range units
       leave zt_100m within 0.05 dB, so the gain needed no change.
     - Rows zt_margin (range low, 0.3 pF) and range_zt_margin (range high, 0.6 and 1.0 pF), at
       least 56.5 dBOhm at every corner and crossing.
   * - R6-5
     - The pass band dips 0.9 to 1.3 dB below the 100 MHz figure near 2 MHz, under 56 dBOhm at
       ss_hot and ff_cold.
     - Minor
     - None for the rows. The ac bench now sweeps from 10 kHz and prints the least and
       greatest gain from 1 MHz to the band edge and the low corner, which the datasheet
       gives in both ranges.
     - ``ac`` bench, figures band_min_dbohm, band_max_dbohm and low_corner_khz.

Review of the quiet rail and the second range (R7)
--------------------------------------------------

The changed plan (quiet rail, range units with their switches and load legs, the range's rows,
the mode change, the model and the fault) was read by a reviewer who had no part in it and had
only the specification, the architecture and the plan. The reviewer worked the cases by hand
and with small decks on the kit's devices (schematic, no layout).

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R7-1
     - Noise at 1.0 pF, ss_hot: 27.6 pA/rtHz as built, of which MB gives 15.6. Twice MB's gm
       gives 25.3 at best against 25, and MBR's gate at b adds more.
     - Blocks range_noise_1p0
     - MBR of 20 of MB's fingers, biased from b, with the extracted noise measured rather than
       budgeted: 23.3 pA/rtHz on the schematic core and 24.4 extracted at ss_hot (F52).
     - Row range_noise_1p0 at every corner and crossing.
   * - R7-2
     - A shared rail for RB1 lowers X by 0.9 of the rail's drop, and with 4.8 mA in range high
       X at ss_cold would fall to 0.316 to 0.321 V against 0.32 V.
     - Could break op_vx in range high
     - RB1 was shortened so that X sits where it did on vdd in the normal range, and MBR of
       40 um draws less than MB. X at ss_cold in range high is 0.335 V (``scripts/sim.tcl op``
       on 14ed101, schematic core, range=1).
     - Row op_vx in the normal range; the range-high figure is a design run, not a row.
   * - R7-3
     - Range units with source and drain switches leave their channel inverted when off, so b
       sees 22 to 58 fF and X 16 to 42 fF, against 20 fF.
     - Degrades the normal range
     - Weak pull-ups (0.15 by 2 um) lift MBR's source and drain to vdd in range low, which
       turns the channel off, and MBR is 40 um: 22.8 fF at b, about 17 fF at X, on a deck of
       the range devices alone at ss_hot (F49 to F52). The drawn wiring adds 3.8 fF at b.
     - Normal-range rows bw, noise and noise_margin at every corner and crossing.
   * - R7-4
     - The new rows at four corners and two crossings add at least 56 CPU minutes, past the
       160 of CI's budget.
     - Blocks the CI budget
     - Each run was timed (ac 5 s, noise 28 s, psr 6 s, eye 185 s, dczt 14 s, loop 7 s,
       supply 8 s, mode 22 s on the extracted core), which gives about 21 minutes; the eye and
       the mode change run at the four corners only, and benches save only the nodes they
       judge.
     - CI's own report of wall and CPU time.
   * - R7-5
     - A fault that leaves the dummy's range units off moves no row, since d_ref's DC does not
       depend on A and the dummy's auxiliary gain sits behind the 200 MHz filter.
     - The planted fault would go uncaught
     - The fault plants the load legs' switches on range instead of range_n, which takes A's
       headroom in range high.
     - Fault range_legs_inverted, row range_noise_1p0.
   * - R7-6
     - A MOS capacitor of 10 um channel has about 7 Ohm of series resistance at 110 pF, as much
       as RQ.
     - Degrades psr
     - MQ is drawn as fingers of 10 um width and 2 um length, contacted on both sides.
     - Rows psr, range_psr_0p6 and range_psr_1p0 on the extracted core.
   * - R8-1
     - ff, 1.08 V, 85 C with bcs resistors gave 54.9 dBOhm, and no corner paired 1.08 V with
       typical or bcs resistors.
     - Blocks zt_100m
     - Open: re-sizing the post-amplifier alone leaves other rows at their limits (F55).
     - Crossings ffhl_bcs, ffcl_bcs, tthl.
   * - R8-2
     - The datasheet read the test codes as ready rose, 15 clocks after STEP, which at a
       100 MHz tester clock is 0.2 to 0.3 dB short of the settled output.
     - Degrades dc_zt at test
     - Read at least 0.75 us after STEP.
     - The testmode bench.
   * - R8-3
     - CI took 2623 s and 315 CPU minutes, of which the testmode bench's pacing took 117 (29
       minutes a corner).
     - Blocks the CI budget
     - Pacing only ahead of rising clock edges, and longer step ceilings where the figures stay
       put (F56).
     - CI's own report of wall and CPU time.
   * - R8-4
     - The datasheet's opening sentence promised 56 dBOhm unconditionally; 1.08 V with typical
       or bcs resistors misses by 1.1 dB.
     - Misleads the limiter's budget
     - The sentence names the four corners and the 54.9 dBOhm crossing.
     - Run X3, Crossings table.
   * - R8-5
     - Parts of N+ active in both drawn blocks were 20.1 to 23.25 um from a substrate tie;
       the kit's deck checks LU.b shape by shape and passed them.
     - Breaks the kit's LU.b
     - Added p-ties; worst now 17.68 and 18.99 um (F57).
     - ``layout/tie_reach.py`` in ``make layout``; its tests.
