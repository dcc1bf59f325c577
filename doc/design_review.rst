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
     - Row op_va_headroom at every corner. The crossings run outside CI (ff at 1.08 V and
       85 C, ss at 1.32 V and -20 C) is not made yet on the whole front end.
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
     - None yet. The release_kick row runs without mismatch.
     - Listed on ``signoff/pending`` (release_kick_mismatch).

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
     - None yet. Larger MB, MBR and MPD at the same W/L, or a common-mode loop on the bleed.
     - Row op_output_cm has no mismatch; ``signoff/pending`` (output_cm_mismatch).
   * - L4
     - With mismatch corr sits tens of mV from cref (sigma 29 mV), so their leakages no
       longer cancel, and the output drift over 2 ms of hold at ffhl has a 3 sigma of
       0.77 mV against 0.5 mV.
     - Degrades dc_zt as a tester measures it (about 0.12 dB)
     - None yet. A 20 pF hold capacitor would halve it.
     - Row hold_drift has no mismatch; ``signoff/pending`` (hold_drift_mismatch).
   * - L5
     - The post-amplifier's tail has 8 mV of vds - vdsat at ss_hot in the dark and 0 at
       100 uA of light; one of 30 mismatch samples goes to -1 mV.
     - Loss of common-mode rejection only
     - None yet. A lower vdsat of MT.
     - Row op_saturation (no mismatch).
   * - L6
     - After RELEASE and a new HOLD, dac_on re-enables the DAC's gated bias, whose output
       settles over microseconds: read 0.45 us after code 6, the output still moved 1.25 mV
       over the following 2 ms at ss_hot. ready rises 15 clocks (150 ns) after a change of
       code, well before that.
     - Degrades dc_zt as a tester measures it, right after a new HOLD
     - None yet in the sequencer. The bench takes its drift from 13 us on.
     - ``signoff/pending`` (ready_after_hold).
