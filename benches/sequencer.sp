sequencer: the Verilated sequencer drives the front end's model through d_cosim on tester commands
.include supply.inc
.include fixture.inc
.include range.inc
.include commands.inc

* FRONT END
N1 vdd vss inp outp outn code0 code1 code2 dac_on hold itest range didtia_model

* TESTER
* The tester holds itest at the operating X voltage and reads the replica DAC's current there.
Vitest itest 0 DC 0.45

* SEQUENCER
* Bridge and output delays are set to the cells' own scale, since XSPICE defaults to 1 ns.
Aread [clk rst_n test_en cmd_valid cmd1 cmd0] [clk_d rst_n_d test_en_d cmd_valid_d cmd1_d cmd0_d] tester_bridge
.model tester_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p
Asequencer [clk_d rst_n_d test_en_d cmd_valid_d cmd1_d cmd0_d] [code2_d code1_d code0_d dac_on_d hold_d ready_d] sequencer_rtl
.model sequencer_rtl d_cosim simulation="./sequencer_cosim.so" delay=0.3n
Adrive [code2_d code1_d code0_d dac_on_d hold_d ready_d] [code2 code1 code0 dac_on hold ready] drive_bridge
.model drive_bridge dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

.option method=gear
.tran 1n 20.1u
.control
save supply code2 code1 code0 dac_on hold ready outp outn i(vitest)
run
linearize
let vdiff = v(outp) - v(outn)
let idac = -i(vitest)
wrdata sequencer.txt v(supply) v(code2) v(code1) v(code0) v(dac_on) v(hold) v(ready) vdiff idac
.endc
