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

<!-- RESULTS -->

## Using it

The project needs, on PATH: ngspice 45, xschem, Yosys (with read_slang), Icarus Verilog,
tclsh and make, the IHP SG13G2 kit under `$PDK_ROOT` (default /opt/pdk), and `signoff`,
the sign-off command of this machine. Only a last line of `SIGNOFF PASS` from `signoff run`
is signed off; `SIGNOFF OPEN` means that everything that failed is on `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | netlists the schematics (xschem) and synthesises the sequencer (Yosys) into build/ |
| `make sim` | runs the ac bench on the whole front end at typical; `CORNER`, `VDD`, `TEMP`, `RES`, `CAP` and `BENCH` override, as in `make sim CORNER=mos_ss VDD=1.08 TEMP=85` |
| `make eye` | runs the PRBS7 bench and its eye measurement |
| `make testmode` | runs the Icarus testbench of the sequencer |
| `make test` | the test command: builds everything, runs the unit tests, the Icarus bench and `signoff run` on each configuration in signoff/ |

CI runs `.ci/run`, which installs what is missing and calls `make test`.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | one schematic for each block, with the reason for each size beside the device |
| spice/ | the top level `didtia`, which only connects the blocks |
| benches/ | ngspice decks, one for each row of the specification and each review check |
| rtl/, tb/ | the sequencer and its Icarus testbench |
| scripts/ | synthesis, gate netlist to SPICE, the PRBS7 stimulus, the eye measurement, the design-time runner |
| tests/ | unit tests of the measurements (`tclsh tests/run.tcl`), with their inputs in tests/cases/ |
| signoff/ | the configuration, the locked limits and the list of open items |
| doc/ | design review, design failures |
