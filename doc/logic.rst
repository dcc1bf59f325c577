Sequencer verification
======================

The sequencer (``rtl/sequencer.sv``) is checked in four ways. The Icarus testbench
``tb/sequencer_tb.sv`` (``make testmode``) runs every command on the RTL. The reset test runs
the gate netlist in Icarus. The stock OpenROAD flow places and routes it at the slow and fast
corners. The co-simulation bench drives the front end's model from the Verilated RTL in
ngspice. The last three are command benches of ``signoff/didtia.toml`` with no corners.

The Icarus testbench also sends STEP and RELEASE on the clock right after HOLD, which the
sequencer takes as if held (design review R4-5). Run on the RTL before that change, the same
testbench failed four of its 30 checks, since the command was dropped there.

Reset test
----------

``scripts/reset.tcl`` compiles ``tb/reset_tb.sv`` with ``build/logic/sequencer.v`` and the kit's
sg13g2_stdcell Verilog models, runs it in Icarus and reads its summary line. It fails when the
netlist, the models, iverilog or vvp are missing, or the log has no readable summary.

rst_n and test_en clear every flop asynchronously, and the outputs are registered or decoded
from cleared state, so every output is known from the moment rst_n falls, whatever the other
inputs do. We therefore take "after reset" to start 1 ns after rst_n falls, and check from then
to the end of the run:

* every input is unknown (x) for the first 41 ns, clock included
* rst_n falls while the clock, test_en, cmd_valid and cmd are still unknown
* inside reset the clock starts and test_en and cmd_valid fall
* rst_n rises, and normal mode runs for 8 clocks
* test_en rises, then HOLD, three STEPs, the wait after HOLD, CLEAR, STEP, RELEASE and a new
  HOLD
* the clock stops and test_en falls

cmd is unknown whenever cmd_valid is low. The six output bits (code[2:0], dac_on, hold, ready)
are sampled every 2.5 ns, 1.25 ns away from every edge.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
     - Row
   * - reset.unknown_bits
     - output bits that were x or z at any sample after reset
     - logic_reset, at most 0
   * - reset.bits_checked
     - output bits sampled
     - logic_reset_bits, at least 5

The kit's flop models take their inputs through the delayed nets of ``$setuphold``. Icarus 13
drives those nets, while the older Icarus 12 in /usr/bin leaves them undriven, and every output
then reads x (6 unknown bits). The test must run with Icarus 13, and fails otherwise.

The planted fault ``tests/faults/hold_without_async_clear.patch`` moves hold into a flop of its
own with a synchronous clear. With it, ``signoff run --only faults`` on a configuration holding
only the reset bench and the fault reported "caught by spec:logic_reset: 1 (at most 0)", since
hold stays unknown until the first clock edge inside reset. The co-simulation bench also fails
with it, once, because hold is still high 2 ns after test_en falls.

Place and route
---------------

``make flow`` runs ``flow/flow.tcl``, which calls the stock flow (``$FLOW_HOME``, platform
ihp-sg13g2) on ``flow/config.mk`` in ``build/flow`` (``$SIGNOFF_DIR/flow`` under signoff), with
2 cores unless NUM_CORES says otherwise. The flow synthesises the RTL itself, with slang.

* Corners slow (1.08 V, 125 C) and fast (1.32 V, -40 C) from the kit's Liberty, which cover
  the specification's range of -20 to 85 C.
* 100 MHz clock (``flow/sequencer.sdc``), with 2 ns of input and output delay, a buf_1 driver
  on each input, 10 fF on each output and a derate of 0.95 early and 1.05 late.
* A die of 150 by 150 um with a core of 110 um, because the platform's power ring needs about
  100 um. The cells fill 16% of the core.
* CTS_CLUSTER_SIZE of 8 and CTS_BUF_DISTANCE of 100 um, tracks of 0.48 by 0.42 um on Metal1 to
  Metal5 (``flow/make_tracks.tcl``), a layer adjustment of 0.3 (``flow/fastroute.tcl``) and fill
  cells without decaps.

After the flow, ``flow/timing.tcl`` loads the final database with both corners and the SPEF,
runs the detailed router's DRC and the antenna check again on the filled design, counts the
signal nets without wires, and reports the worst paths of each path group at each corner.
``scripts/flow_report.tcl`` reads these reports and prints violations (DRC, antenna and unrouted
nets together), setup_slack_ns and hold_slack_ns, the worst of the two corners. Recovery and
removal count as setup and hold.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Corner
     - Row
   * - flow.violations
     - 0
     -
     - flow_violations, at most 0
   * - flow.setup_slack_ns
     - 6.126
     - slow
     - flow_setup, at least 0
   * - flow.hold_slack_ns
     - 0.115
     - fast
     - flow_hold, at least 0

The figures are from ``make flow`` on commit ae59319 (1.3 minutes on 2 cores), and
``signoff sim signoff/didtia.toml flow`` gave the same on commit cccd2be (1.1 minutes). The
routed block has 115 cells (19 flops, 6 clock-tree cells and 13 repair buffers).

The setup row was checked once against a clock period typed as 1.0 ns for 10.0 in the SDC, on a
copy of the project. ``signoff sim signoff/didtia.toml flow`` on that copy gave -0.669 ns of
setup slack, so row flow_setup fails, with 0 violations and 0.123 ns of hold slack.

Co-simulation bench
-------------------

``scripts/sequencer.tcl`` runs the RTL against the front end's Verilog-A model in ngspice.

* It fits the model card at the typical corner with ``scripts/model.tcl fit`` on the blocks'
  netlists that signoff gives (a card named on its command line is used instead).
* It compiles ``model/didtia.va`` with OpenVAF, and the RTL with ``ngspice vlnggen`` through
  ``tb/sequencer_cosim.v``, which gives d_cosim one input vector and one output vector, because
  vlnggen reorders ports.
* It writes the tester's commands into ``commands.inc`` beside ``benches/sequencer.sp`` and
  runs the deck. The commands and the states that they must give sit in one table in the script.

The clock (100 MHz) and the tester's levels have 100 ps edges and reach the sequencer through
adc_bridges at vdd/2. The sequencer's outputs drive the model's code0 to code2, dac_on and hold
through dac_bridges with 100 ps edges. The bridges are given 50 ps and d_cosim 0.3 ns of delay,
since XSPICE defaults to 1 ns. The tester holds itest at 0.45 V and reads the replica DAC's
current there.

.. list-table::
   :header-rows: 1

   * - Checks
     - Count
     - Passes when
   * - Sequence
     - 28
     - code, dac_on, hold and ready, 0.7 period after an edge, are as expected after
       HOLD before test_en, STEP while not held, HOLD, six STEPs, the wait after HOLD, CLEAR,
       STEP, RELEASE, a new HOLD with three STEPs inside its wait, and test_en falling (2 ns and
       10 us after)
   * - Output at ready
     - 3
     - the output when ready rises after HOLD, CLEAR and STEP is within 0.5% of its step of the
       value 12 to 75 clocks later
   * - DC gain
     - 1
     - a 20 uA input current through the photodiode, in hold at code 6, moves the output by at
       least 100 Ohm times the current, in the same sense as the DAC
   * - Code steps
     - 2
     - from code 6 to 0 and from 0 to 1, the replica current is 6 to 10 uA a code, and the
       output steps by that current times the DC gain within 2%
   * - Normal mode
     - 1
     - the output is within 1 mV of its dark value 10 us after test_en falls

The bench prints sequencer.failures (row logic_bench, at most 0), sequencer.checks (row
logic_checks, at least 8) and the DC gain it measured. It exits non-zero when a tool, file or
card is missing, or a simulation or the waveform file fails.

With the model (``model/didtia.va``) and its fit script (``scripts/model.tcl``) in place,
``signoff sim signoff/didtia.toml sequencer`` on commit cccd2be gave 0 failures of 35 checks
and a DC gain of 733 Ohm (model fitted at tt with the extracted core), in about 20 seconds.
Fifteen clocks after a CLEAR from code 6 the model's output was still 0.105 mV (0.28%) from its
final value of a 37 mV step, since it settles with a time constant near 40 ns. That costs a
reading about 0.03 dB. The check allows 0.5% of the step.
