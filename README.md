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
  (code, dac_on, itest)     (reference filter)      steering pair <-- corr, cref
                                                                        |
 range --> rgc_core: MB's range units and their load legs, in both halves, on the quiet rail vq
 bias --> every block        offset_loop: sense filters -> OTA -> hold switch -> 20 pF (corr, cref)
 sequencer (RTL, gates) --> code[2:0], dac_on, hold
```

The input stage is a regulated cascode with an optimum-bias network: an rppd divider sets
the gate G of the common-gate device M1, the auxiliary amplifier MB drives G through a
coupling capacitor, and MB's gate is coupled from X and biased from a replica in `bias`.
A matched dummy half makes the reference, and a resistively loaded post-amplifier with a
steering pair gives the differential gain. A slow loop senses the outputs and steers the
post-amplifier to null the offset, and holds its correction in test mode. RB and RB1 of both
halves hang from a quiet rail (about 5 Ohm and 90 pF of MOS gate), so A and G do not follow the
supply in the band, and supply ripple no longer reaches the output through the photodiode. The
static input `range` selects a second photodiode range for 0.6 to 1.0 pF, in which each half
adds 20 of MB's fingers with their own switched load leg. The test DAC sinks
8 uA units from inp, and a matched replica DAC drives the test port itest, where the tester
reads the current it applied.

## Results

The figures below are from `signoff run` on commit 57ee365, in .ci/run on a clean clone with an
empty HOME on 2026-12-23 (1315 s, or 21.9 minutes, on 8 cores and 131 CPU minutes, ending
SIGNOFF OPEN for didtia and crossings, with only the items of `signoff/pending` open, and
SIGNOFF PASS for rgc_core and postamp). Both drawn blocks, the core (`rgc_core`) and the
post-amplifier (`postamp`), are simulated extracted, with capacitance only, in every bench; the
other blocks are simulated from their schematics. The worst column is over tt, ss_cold, ss_hot
and ff_cold. The crossings column is over the five corners of `signoff/crossings.toml` (ffhl: ff,
1.08 V, 85 C, wcs; sshc: ss, 1.32 V, -20 C, bcs; ffhl_bcs and ffcl_bcs: ff, 1.08 V, 85 and
-20 C, bcs; tthl: tt, 1.08 V, 85 C), from `signoff run signoff/crossings.toml` on commit
3a48567, whose circuit is that of ecd1917 in the next section. Peaking and the stretch bandwidth are from `make datasheet` on
0448c48 (same circuit). `doc/datasheet.rst` gives every row with its typical figure.

| Row | Limit | Worst (corner) | Crossings worst | Source | State |
|---|---|---|---|---|---|
| Transimpedance at 100 MHz | at least 56 dBOhm | 56.7 (ff_cold) | 54.9 (ffhl_bcs) | both blocks extracted | met at the corners; missed at ffhl_bcs, ffcl_bcs and tthl, on `signoff/pending` |
| -3 dB bandwidth, 0.3 pF | at least 2.0 GHz | 2.38 (ss_hot) | 2.32 (ffhl) | both blocks extracted | met |
| Input noise, 10 MHz to 2.5 GHz | at most 20 pA/rtHz | 17.3 (ss_hot) | 18.9 (ffhl_bcs) | both blocks extracted | met |
| Output offset, 30 samples | within +-10 mV (mean and 3 sigma) | 6.0 (tt) | | schematic mismatch, both blocks extracted | met |
| Eye opening over 100 MHz gain times 50 uA | at least 0.6 | 0.982 (ss_cold) | | both blocks extracted | met |
| PRBS7 bit errors (function) | 0 | 0 | | both blocks extracted | met |
| DC transimpedance from codes 1 and 6 | within +-1.5 dB | -1.09 (ss_hot); -1.18 with 30 samples | -1.06 (tthl) | both blocks extracted, sequencer gates | met |
| Supply current, normal mode | at most 14 mA (tt) | 9.52 | | both blocks extracted | met |
| Loop phase margin | at least 60 deg | 78.1 (ff_cold) | 77.9 (sshc) | both blocks extracted | met |
| Bias start-up after the ramp | at most 5 us | 0.22 (ss_hot) | 0.21 (ffhl) | both blocks extracted | met |
| Model against transistors on bandwidth | within +-10% | -2.53 (ff_cold) | | model against both blocks extracted | met |
| Sequencer bench on the model, failures and checks | 0, at least 8 | 0 failures, 35 checks | | model with the Verilated sequencer | met |
| Unknown output bits after reset, bits checked | 0, at least 5 | 0 of 6 | | gate netlist in Icarus | met |
| Flow violations, setup and hold slack (5% derate) | 0, at least 0 ns | 0; 6.14 ns (slow); 0.123 ns (fast) | | OpenROAD flow | met |
| Peaking (stretch) | at most 1 dB | 0.73 (ss_cold) | | both blocks extracted | met |
| Bandwidth (stretch) | at least 2.5 GHz | 2.38 (ss_hot) | 2.32 (ffhl) | both blocks extracted | missed |
| Supply to output, referred to the vdd pin, 1 MHz to 5 GHz (own row) | at most -12 dB | -15.6 (ss_hot) | -14.2 (sshc) | both blocks extracted | met |
| Noise margin (own row) | at most 18 pA/rtHz | 17.3 (ss_hot) | 18.9 (ffhl_bcs) | both blocks extracted | met at the corners; missed at ffhl_bcs and tthl (18.1), on `signoff/pending` |
| DC transimpedance margin, 30 samples (own row) | within +-1.2 dB | -1.18 (ss_hot) | | both blocks extracted | met |
| Overload recovery (own row) | at most 5 mV | 10.1 (ff_cold) | 10.4 (sshc) | both blocks extracted | missed, on `signoff/pending` |
| Release kick with mismatch (own row) | at most 1 mV | 6.5 (tt) | | both blocks extracted | missed, on `signoff/pending` |
| Bleed saturation with 20 mV of margin (own row) | at least 20 mV | 4.2 (ss_hot) | -6.6 (ffhl_bcs) | both blocks extracted | missed, on `signoff/pending` |

The other rows of the project's own (headroom with 20 mV of margin at every corner and crossing,
X, the drains, saturation, A and the output common mode under mismatch, hold drift, start-up
leg, the model's transimpedance of 56.7 dBOhm at ff_cold) are met, except x of M1 (5.59 at
ss_hot against 10). Both drawn blocks have zero DRC errors and match their schematics; the
post-amplifier alone gives 8.43 dB at ss_hot against its row's 8.2 dB. Of the six planted faults
(no start-up leg, M1's gate off its strap in the layout, the post-amplifier's loads at half
length, CV left out of the reference filter, hold without its asynchronous clear, the bleeds
without their degeneration), five are caught in the same run; the last is not, and is listed
on `signoff/pending`. PRBS15 on the model (`make eye-long`) gave an eye ratio of 0.945 with no
bit errors on an earlier circuit (`doc/model.rst`).

### Second range and quiet rail

The rows of range high and the supply rejection in both ranges are from `signoff run` in
.ci/run on a clean clone of commit ecd1917 with an empty HOME (2026-12-23), which ended SIGNOFF
OPEN for crossings with only the items of `signoff/pending` open; didtia's rows too were open
only on `signoff/pending`, and its faults check failed on the CV fault, whose patch no longer
applied. Commit 050583a then drew MQ in fewer, wider fingers and solved the transient decks
with KLU, for CPU; psr moved by up to 0.2 dB with it (`doc/design.rst` gives psr on 050583a), and bad8ad2 drew MQ back in its 395 fingers, because the new device count changed the mismatch draws and dc_zt_margin
and the KLU decks gave the same figures at tt. The range-high eye and bit errors are judged at
the four corners only (`signoff/pending`). The crossings column is from the run on 3a48567
named above.

| Row | Limit | Worst (corner) | Crossings worst | Source | State |
|---|---|---|---|---|---|
| -3 dB bandwidth, range high, 1.0 pF (own row) | at least 1.75 GHz | 1.85 (ss_hot) | 1.8 (ffhl) | both blocks extracted | met |
| -3 dB bandwidth, range high, 1.0 pF (stretch, own row) | at least 1.9 GHz | 1.85 (ss_hot) | 1.80 (ffhl) | both blocks extracted | missed |
| -3 dB bandwidth, range high, 0.6 pF (own row) | at least 2.0 GHz | 2.18 (ss_hot) | 2.13 (ffhl) | both blocks extracted | met |
| Peaking, range high, 0.6 pF (own row) | at most 1 dB | 0.617 (ss_cold) | 0.182 (ffhl) | both blocks extracted | met |
| Transimpedance at 100 MHz, range high, 0.6 and 1.0 pF (own row) | at least 56 dBOhm | 56.6 (ff_cold) | 54.8 (ffhl_bcs) | both blocks extracted | met at the corners; missed at ffhl_bcs, ffcl_bcs and tthl, on `signoff/pending` |
| Transimpedance margin, range low, 0.3 pF (own row) | at least 56.5 dBOhm | 56.6 (ff_cold) | 54.9 (ffhl_bcs) | both blocks extracted | met at the corners; missed at the same three crossings, on `signoff/pending` |
| Transimpedance margin, range high (own row) | at least 56.5 dBOhm | 56.6 (ff_cold) | 54.8 (ffhl_bcs) | both blocks extracted | met at the corners; missed at the same three crossings, on `signoff/pending` |
| Input noise, range high, 1.0 pF (own row) | at most 25 pA/rtHz | 24.3 (ss_hot) | 25.4 (ffhl_bcs) | both blocks extracted | met at the corners; missed at ffhl_bcs, on `signoff/pending` |
| Eye, range high, 1.0 pF, over 100 MHz gain times 50 uA (own row) | at least 0.6 | 0.981 (ss_cold) |  | both blocks extracted | met |
| PRBS7 bit errors, range high, 1.0 pF (own row) | 0 | 0 (tt) |  | both blocks extracted | met |
| DC transimpedance, range high (own row) | within +-1.5 dB | -1.05 (ss_hot) | -1.02 (tthl) | both blocks extracted | met |
| Loop phase margin, range high (own row) | at least 60 deg | 78.1 (ff_cold) | 77.9 (sshc) | both blocks extracted | met |
| Supply current, range high (tt) (own row) | at most 14 mA | 11.2 (tt) |  | both blocks extracted | met |
| Supply to output, range high, 0.6 pF (own row) | at most -12 dB | -15 (ss_hot) | -15.4 (sshc) | both blocks extracted | met |
| Supply to output, range high, 1.0 pF (own row) | at most -12 dB | -14 (ss_hot) | -14.1 (ffhl) | both blocks extracted | met |
| Output 20 us after a range toggle (own row) | within 1 mV | 0.00031 (ss_hot) |  | both blocks extracted | met |
| Model against transistors on bandwidth, range high (own row) | within +-10% | 1.22 (ss_hot) |  | both blocks extracted | met |
| Supply to output, range low, 0.3 pF (own row) | at most -12 dB | -14.7 (ss_cold) | -14.2 (sshc) | both blocks extracted | met |

The model's bandwidth error and the output 20 us after a range toggle are judged at the four
corners; the eye, the toggle and the supply current in range high are not in the crossings.

## Using it

The project needs, on PATH: ngspice 45, OpenVAF, Verilator with a C++ compiler (for ngspice's
vlnggen), xschem, Yosys (with read_slang), Icarus Verilog 13, Magic, netgen, KLayout (and its
Python module in `$PYTHON_EXE`), OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`
(default /opt/orfs/flow), tclsh with tcllib and make, the IHP SG13G2 kit under `$PDK_ROOT` (default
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
| layout/ | the Magic scripts that draw the core and the post-amplifier, their shared procs, the GDS and picture helpers, and the substrate tie reach check |
| spice/ | the top level `didtia`, which only connects the blocks |
| model/ | the Verilog-A model of the front end, which `scripts/model.tcl` fits to the blocks |
| benches/ | ngspice decks, one for each row of the specification and each review check |
| rtl/, tb/ | the sequencer, its Icarus testbench and its reset test |
| flow/ | the OpenROAD flow's configuration, constraints and final checks for the sequencer |
| scripts/ | synthesis, gate netlist to SPICE, the PRBS stimulus, the eye measurement, the model fit, the design-time runner |
| tests/ | unit tests of the measurements and checks (`tclsh tests/run.tcl`, with PYTHON_EXE naming a Python that has the klayout module), with their inputs in tests/cases/ |
| signoff/ | the configuration, the locked limits and the list of open items |
| doc/ | datasheet and its plots, design notes, design review, design failures, layout |
