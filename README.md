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
 bias --> every block        offset_loop: sense filters -> OTA -> hold switch -> 10 pF (corr, cref)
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

The figures below are from `signoff run signoff/didtia.toml` on commit b423365 (in .ci/run on a
clean clone on 2026-12-22, 22.5 minutes on 8 cores). Every analog block is
simulated from its schematic with estimated wire loads; nothing is extracted yet. The typical
column is the corner tt (1.2 V, 27 C), and the worst is over tt, ss_cold, ss_hot and ff_cold.

| Row | Limit | Typical | Worst (corner) | State |
|---|---|---|---|---|
| Transimpedance at 100 MHz | at least 56 dBOhm | 58.4 | 57.9 (ff_cold) | met on the schematic |
| -3 dB bandwidth, 0.3 pF | at least 2.0 GHz | 2.72 | 2.48 (ss_hot) | met on the schematic |
| Input noise, 10 MHz to 2.5 GHz | at most 20 pA/rtHz | 16.1 | 17.5 (ss_hot) | met |
| Output offset, 30 samples | within +-10 mV (mean and 3 sigma) | -5.3 to +5.1 | | met |
| Eye opening over 100 MHz gain times 50 uA | at least 0.6 | 0.993 | 0.989 (ss_cold) | met on the schematic |
| PRBS7 bit errors (function) | 0 | 0 | 0 | met |
| DC transimpedance from codes 1 and 6 | within +-1.5 dB | -1.16 | -1.24 (ss_hot) | met |
| Supply current, normal mode | at most 14 mA (tt) | 8.95 | | met |
| Loop phase margin | at least 60 deg | 80.8 | 79.9 (ff_cold) | met |
| Bias start-up after the ramp | at most 5 us | 0 | 0 | met |
| Peaking (stretch) | at most 1 dB | 0.21 | 0.58 (ss_cold) | met |
| Bandwidth (stretch) | at least 2.5 GHz | 2.72 | 2.48 (ss_hot) | missed |
| Model bandwidth, logic bench, reset test, flow | | | | not built, on `signoff/pending` |

The project's own rows from the design review (`doc/design_review.rst`) are met too, except x
of M1 (6.0 at tt, 5.0 at ss_hot, against 10), which is on `signoff/pending` with the findings
that no row covers yet.

## Using it

The project needs, on PATH: ngspice 45, xschem, Yosys (with read_slang), Icarus Verilog,
Magic, netgen, KLayout (and its Python module in `$PYTHON_EXE`), tclsh and make, the IHP SG13G2 kit under `$PDK_ROOT` (default /opt/pdk), and `signoff`,
the sign-off command of this machine. Only a last line of `SIGNOFF PASS` from `signoff run`
is signed off; `SIGNOFF OPEN` means that everything that failed is on `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | netlists the schematics (xschem), synthesises the sequencer (Yosys) and draws the core (Magic) into build/ |
| `make sim` | runs the ac bench on the whole front end at typical; `CORNER`, `VDD`, `TEMP`, `RES`, `CAP` and `BENCH` override, as in `make sim CORNER=mos_ss VDD=1.08 TEMP=85` |
| `make eye` | runs the PRBS7 bench and its eye measurement |
| `make layout` | draws the core (`layout/rgc_core.tcl`, Magic) into build/layout/rgc_core.gds |
| `make drc`, `make lvs` | the kit's DRC and the LVS of the drawn core, by `signoff run signoff/rgc_core.toml --only drc` or `--only lvs` |
| `make pex` | extracts the drawn core (`signoff extract`) and runs the ac bench of the whole front end on it at typical |
| `make layout-png` | redraws doc/rgc_core.png from the GDS with KLayout's Python module |
| `make testmode` | runs the Icarus testbench of the sequencer |
| `make test` | the test command: builds everything, runs the unit tests, the Icarus bench and `signoff run` on each configuration in signoff/ |

CI runs `.ci/run`, which installs what is missing and calls `make test`.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | one schematic for each block, with the reason for each size beside the device |
| layout/ | the Magic script that draws the core, and the GDS and picture helpers |
| spice/ | the top level `didtia`, which only connects the blocks |
| benches/ | ngspice decks, one for each row of the specification and each review check |
| rtl/, tb/ | the sequencer and its Icarus testbench |
| scripts/ | synthesis, gate netlist to SPICE, the PRBS7 stimulus, the eye measurement, the design-time runner |
| tests/ | unit tests of the measurements (`tclsh tests/run.tcl`), with their inputs in tests/cases/ |
| signoff/ | the configuration, the locked limits and the list of open items |
| doc/ | design review, design failures |
