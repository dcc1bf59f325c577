// Reset test of the sequencer's gate netlist, counting unknown output bits after reset.
`timescale 1ns / 1ps

module reset_tb;

    localparam integer OUTPUT_BITS = 6;

    logic       clk = 1'bx;
    logic       rst_n = 1'bx;
    logic       test_en = 1'bx;
    logic       cmd_valid = 1'bx;
    logic [1:0] cmd = 2'bxx;
    wire  [2:0] code;
    wire        dac_on, hold, ready;
    logic       clock_running = 1'b0;
    logic       checking = 1'b0;

    logic [OUTPUT_BITS-1:0] unknown_seen = '0;
    logic [OUTPUT_BITS-1:0] checked = '0;
    integer                 samples = 0;

    sequencer dut (
        .clk        (clk),
        .rst_n      (rst_n),
        .test_en    (test_en),
        .cmd_valid  (cmd_valid),
        .\cmd[0]    (cmd[0]),
        .\cmd[1]    (cmd[1]),
        .\code[0]   (code[0]),
        .\code[1]   (code[1]),
        .\code[2]   (code[2]),
        .dac_on     (dac_on),
        .hold       (hold),
        .ready      (ready)
    );

    always #5 if (clock_running) clk = ~clk;

    // SAMPLING
    // Outputs are sampled every 2.5 ns, 1.25 ns away from every clock and input edge, so a
    // sample never races an edge.
    wire [OUTPUT_BITS-1:0] outputs = {ready, hold, dac_on, code};

    initial #1.25 forever #2.5 if (checking) begin
        samples = samples + 1;
        for (int bit_index = 0; bit_index < OUTPUT_BITS; bit_index++) begin
            checked[bit_index] = 1'b1;
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) begin
                if (!unknown_seen[bit_index])
                    $display("UNKNOWN bit %0d (%b) at %0.2f ns", bit_index, outputs[bit_index], $realtime);
                unknown_seen[bit_index] = 1'b1;
            end
        end
    end

    task automatic command(input [1:0] value);
        @(negedge clk);
        cmd = value;
        cmd_valid = 1'b1;
        @(negedge clk);
        cmd = 2'bxx;
        cmd_valid = 1'b0;
    endtask

    task automatic clocks(input integer count);
        repeat (count) @(negedge clk);
    endtask

    initial begin
        // UNKNOWN INPUTS
        #41;

        // RESET WITH THE OTHER INPUTS STILL UNKNOWN
        rst_n = 1'b0;
        #1 checking = 1'b1;
        #40;

        // CLOCK AND TEST_EN SETTLE IN RESET
        clk = 1'b0;
        clock_running = 1'b1;
        test_en = 1'b0;
        cmd_valid = 1'b0;
        clocks(4);

        // NORMAL MODE
        rst_n = 1'b1;
        clocks(8);

        // TEST MODE
        test_en = 1'b1;
        clocks(4);
        command(2'b00);
        clocks(4);
        repeat (3) command(2'b01);
        clocks(260);
        command(2'b11);
        command(2'b01);
        clocks(20);
        command(2'b10);
        clocks(20);

        // TEST_EN FALLS WITH THE CLOCK STOPPED
        command(2'b00);
        clocks(4);
        clock_running = 1'b0;
        #20 test_en = 1'b0;
        #40;

        checking = 1'b0;
        $display("RESET unknown_bits=%0d bits_checked=%0d samples=%0d",
                 $countones(unknown_seen), $countones(checked), samples);
        $finish;
    end

endmodule
