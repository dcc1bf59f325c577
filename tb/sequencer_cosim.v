// Sequencer with one input vector and one output vector, the port form that d_cosim takes.
`timescale 1ns / 1ps

module sequencer_cosim (
    input  logic [5:0] tester,   // clk, rst_n, test_en, cmd_valid, cmd[1], cmd[0] from bit 5 down
    output logic [5:0] outputs   // code[2], code[1], code[0], dac_on, hold, ready from bit 5 down
);

    sequencer dut (
        .clk       (tester[5]),
        .rst_n     (tester[4]),
        .test_en   (tester[3]),
        .cmd_valid (tester[2]),
        .cmd       (tester[1:0]),
        .code      (outputs[5:3]),
        .dac_on    (outputs[2]),
        .hold      (outputs[1]),
        .ready     (outputs[0])
    );

endmodule
