# didtia

didtia is the transimpedance front end of a short-reach optical receiver in IHP SG13G2. It
turns the current of a 0.3 pF photodiode into a differential voltage for the limiting
amplifier, with 56 dBOhm and 2.0 GHz as its limits, and has a test mode in which the tester
measures the gain without light. Every block is sg13_lv MOS, rppd and cap_cmim on one supply of
1.08 to 1.32 V, from -20 to 85 C.

```
 photodiode (bench)   rgc_core                      postamp                 limiting amplifier (bench)
 Ipd || 0.3 pF --50-- inp -> RGC signal -- d_sig --> pair, RL, bleed --+-- outp -->
                        ^                           cascodes           |
 test_dac --------------+   RGC dummy --- d_ref --->                   +-- outn -->
  (code, dac_on, itest)     (200 MHz filter)        steering pair <-- corr, cref
                                                                        |
 bias --> every block        offset_loop: sense filters -> OTA -> hold switch -> 20 pF (corr, cref)
 sequencer (RTL, gates) --> code[2:0], dac_on, hold
```

The input stage is a regulated cascode with an optimum-bias network: an rppd divider sets
the gate G of the common-gate device M1, the auxiliary amplifier MB drives G through a
coupling capacitor, and MB's gate is coupled from X and biased from a replica in `bias`.
A matched dummy half makes the reference, and a resistively loaded post-amplifier with a
steering pair gives the differential gain. A slow loop senses the outputs and steers the
post-amplifier to null the offset, and holds its correction in test mode. The test DAC sinks
8 uA units from inp, and a matched replica DAC drives the test port itest, where the tester
reads the current it applied.

## Results

The figures below are from `signoff run` on commit 0475147, in .ci/run on a clean clone on
2026-12-23 (18.7 minutes on 8 cores, ending SIGNOFF OPEN for didtia and crossings, with only
the rows of `signoff/pending` open, and SIGNOFF PASS for rgc_core). The core (`rgc_core`) is
drawn and simulated extracted, with capacitance only, in every bench; the other blocks are
simulated from their schematics. The worst column is over tt, ss_cold, ss_hot and ff_cold; the
crossings (ffhl: ff, 1.08 V, 85 C, wcs; sshc: ss, 1.32 V, -20 C, bcs) are in
`signoff/crossings.toml`. `doc/datasheet.rst` gives every row with its typical figure.

| Row | Limit | Worst (corner) | Crossings worst | Source | State |
|---|---|---|---|---|---|
| Transimpedance at 100 MHz | at least 56 dBOhm | 57.7 (ff_cold) | 57.7 (sshc) | extracted core | met |
| -3 dB bandwidth, 0.3 pF | at least 2.0 GHz | 2.33 (ss_hot) | 2.26 (ffhl) | extracted core | met |
| Input noise, 10 MHz to 2.5 GHz | at most 20 pA/rtHz | 19.4 (ss_hot) | 19.1 (ffhl) | extracted core | met |
| Output offset, 30 samples | within +-10 mV (mean and 3 sigma) | 5.1 (tt) | | schematic mismatch, extracted core | met |
| Eye opening over 100 MHz gain times 50 uA | at least 0.6 | 0.986 (ss_hot) | | extracted core | met |
| PRBS7 bit errors (function) | 0 | 0 | | extracted core | met |
| DC transimpedance from codes 1 and 6 | within +-1.5 dB | -1.22 (ss_hot); -1.33 with 30 samples | -1.15 (ffhl) | extracted core, sequencer gates | met |
| Supply current, normal mode | at most 14 mA (tt) | 8.71 | | extracted core | met |
| Loop phase margin | at least 60 deg | 76.2 (ff_cold) | 76.0 (sshc) | extracted core | met |
| Bias start-up after the ramp | at most 5 us | 0.21 (ss_hot) | 0.21 (ffhl) | extracted core | met |
| Model against transistors on bandwidth | within +-10% | -3.05 (ff_cold) | | model against extracted core | met |
| Sequencer bench on the model, failures and checks | 0, at least 8 | 0 failures, 35 checks | | model with the Verilated sequencer | met |
| Unknown output bits after reset, bits checked | 0, at least 5 | 0 of 6 | | gate netlist in Icarus | met |
| Flow violations, setup and hold slack (5% derate) | 0, at least 0 ns | 0; 6.13 ns (slow); 0.115 ns (fast) | | OpenROAD flow | met |
| Peaking (stretch) | at most 1 dB | 0.36 (ss_cold) | 0.07 | extracted core | met |
| Bandwidth (stretch) | at least 2.5 GHz | 2.33 (ss_hot) | 2.26 (ffhl) | extracted core | missed |
| Supply to output, 1 MHz to 5 GHz (own row) | at most -12 dB | -13.3 (ff_cold) | -14.1 (sshc) | extracted core | met |
| Overload recovery (own row) | at most 5 mV | 12.5 (ff_cold) | 12.7 (sshc) | extracted core | missed, on `signoff/pending` |
| Release kick with mismatch (own row) | at most 1 mV | 10.6 (tt) | | extracted core | missed, on `signoff/pending` |

The other rows of the project's own (headroom, mismatch of A and of the output common mode,
hold drift, start-up leg, the model's transimpedance of 57.8 dBOhm at ff_cold) are met, except
x of M1 (4.95 at ss_hot against 10). The drawn core has zero DRC errors and matches its
schematic. The four planted faults (no start-up leg, M1's gate off its strap in the layout,
the post-amplifier's loads at half length, hold without its asynchronous clear) are caught in
the same run. PRBS15 on the model (`make eye-long`) gives an eye ratio of 0.945 with no bit
errors (`doc/model.rst`).

## Using it

The project needs, on PATH: ngspice 45, OpenVAF, Verilator with a C++ compiler (for ngspice's
vlnggen), xschem, Yosys (with read_slang), Icarus Verilog 13, Magic, netgen, KLayout (and its
Python module in `$PYTHON_EXE`), OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`
(default /opt/orfs/flow), tclsh and make, the IHP SG13G2 kit under `$PDK_ROOT` (default
/opt/pdk), and `signoff`, the sign-off command of this machine. `make datasheet` also needs
gnuplot, which it installs. Only a last line of `SIGNOFF PASS` from `signoff run`
is signed off; `SIGNOFF OPEN` means that everything that failed is on `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | netlists the schematics (xschem), synthesises the sequencer (Yosys) and draws the core (Magic) into build/ |
| `make sim` | runs the ac bench on the whole front end at typical, with the drawn blocks (`rgc_core`, `postamp`) extracted as in sign-off; `VIEW=schematic` runs their schematics instead, and `CORNER`, `VDD`, `TEMP`, `RES`, `CAP` and `BENCH` override, as in `make sim CORNER=mos_ss VDD=1.08 TEMP=85`. It prints first whether each block ran extracted or from its schematic |
| `make eye` | runs the PRBS7 bench and its eye measurement, extracted unless `VIEW=schematic` |
| `make model` | fits the Verilog-A model to block runs at one signoff corner, compiles it with OpenVAF and compares its bandwidth with the transistors' (`signoff sim ... model`); `CORNER` takes tt, ss_cold, ss_hot or ff_cold, and its default mos_tt reads as tt |
| `make eye-long` | fits the model at tt and runs PRBS15 at 2.5 Gb/s on it with the eye measurement, beside PRBS7 and a PRBS15 run with the coupling shelf and offset loop held still |
| `make layout` | draws the core (`layout/rgc_core.tcl`) and the post-amplifier (`layout/postamp.tcl`) with Magic into build/layout |
| `make drc`, `make lvs` | the kit's DRC and the LVS of both drawn blocks, by `signoff run signoff/rgc_core.toml` and `signoff/postamp.toml` with `--only drc` or `--only lvs` |
| `make pex` | extracts both drawn blocks (`signoff extract`) into build/extracted and runs the ac bench of the whole front end on them at typical |
| `make layout-png` | redraws doc/rgc_core.png and doc/postamp.png from the GDS with KLayout's Python module |
| `make testmode` | runs the Icarus testbench of the sequencer's RTL (`tb/sequencer_tb.sv`) |
| `make flow` | places and routes the sequencer through the kit's stock OpenROAD flow at the slow and fast corners in build/flow, and prints its violations and worst slacks (`flow/`, `doc/logic.rst`) |
| `make datasheet` | runs ac and psr at the four corners and noise and eye at tt through `signoff sim` (extracted core) into build/datasheet, and draws the plots of doc/datasheet.rst with gnuplot (it installs gnuplot-nox where gnuplot is missing) |
| `make test` | the test command: builds everything, runs the unit tests, the Icarus bench and `signoff run` on each configuration in signoff/ |

CI runs `.ci/run`, which installs what is missing and calls `make test`.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | one schematic for each block, with the reason for each size beside the device |
| layout/ | the Magic scripts that draw the core and the post-amplifier, their shared procs, and the GDS and picture helpers |
| spice/ | the top level `didtia`, which only connects the blocks |
| model/ | the Verilog-A model of the front end, which `scripts/model.tcl` fits to the blocks |
| benches/ | ngspice decks, one for each row of the specification and each review check |
| rtl/, tb/ | the sequencer, its Icarus testbench and its reset test |
| flow/ | the OpenROAD flow's configuration, constraints and final checks for the sequencer |
| scripts/ | synthesis, gate netlist to SPICE, the PRBS stimulus, the eye measurement, the model fit, the design-time runner |
| tests/ | unit tests of the measurements (`tclsh tests/run.tcl`), with their inputs in tests/cases/ |
| signoff/ | the configuration, the locked limits and the list of open items |
| doc/ | datasheet and its plots, design notes, design review, design failures, layout |
