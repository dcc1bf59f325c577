// Self-checking Icarus testbench of the test-mode sequencer.
`timescale 1ns / 1ps

module sequencer_tb;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       test_en = 1'b0;
    logic       cmd_valid = 1'b0;
    logic [1:0] cmd = 2'b00;
    logic [2:0] code;
    logic       dac_on, hold, ready;
    logic       running = 1'b1;
    integer     failures = 0;
    integer     checks = 0;

    sequencer dut (.*);

    always #5 if (running) clk = ~clk;

    task automatic expect_outputs(input [2:0] want_code, input want_dac, input want_hold, input string what);
        checks = checks + 1;
        if (code !== want_code || dac_on !== want_dac || hold !== want_hold) begin
            failures = failures + 1;
            $display("FAIL %s: code %b dac_on %b hold %b, expected %b %b %b", what, code, dac_on, hold, want_code, want_dac, want_hold);
        end
    endtask

    task automatic expect_ready(input want, input string what);
        checks = checks + 1;
        if (ready !== want) begin
            failures = failures + 1;
            $display("FAIL %s: ready %b, expected %b", what, ready, want);
        end
    endtask

    task automatic command(input [1:0] value);
        @(negedge clk);
        cmd = value;
        cmd_valid = 1'b1;
        @(negedge clk);
        cmd_valid = 1'b0;
    endtask

    // Two commands on consecutive clocks
    task automatic command_pair(input [1:0] first, input [1:0] second);
        @(negedge clk);
        cmd = first;
        cmd_valid = 1'b1;
        @(negedge clk);
        cmd = second;
        @(negedge clk);
        cmd_valid = 1'b0;
    endtask

    task automatic clocks(input integer count);
        repeat (count) @(negedge clk);
    endtask

    initial begin
        clocks(2);
        expect_outputs(0, 0, 0, "in reset");
        rst_n = 1'b1;
        clocks(2);
        command(2'b00);
        expect_outputs(0, 0, 0, "HOLD ignored without test_en");

        // HOLD, STEP, CLEAR
        test_en = 1'b1;
        clocks(3);
        command(2'b01);
        expect_outputs(0, 0, 0, "STEP ignored unless held");
        command(2'b00);
        expect_outputs(0, 0, 1, "HOLD asserts hold first");
        clocks(1);
        expect_outputs(0, 1, 1, "then dac_on with code 0");

        // ready 256 clocks after HOLD, 15 after STEP
        clocks(254);
        expect_ready(0, "ready low 255 clocks after HOLD");
        clocks(1);
        expect_ready(1, "ready high 256 clocks after HOLD");
        command(2'b01);
        expect_ready(0, "ready low after STEP");
        clocks(14);
        expect_ready(0, "ready low 14 clocks after STEP");
        clocks(1);
        expect_ready(1, "ready high 15 clocks after STEP");
        repeat (8) command(2'b01);
        expect_outputs(7, 1, 1, "STEP saturates at 7");
        command(2'b11);
        expect_outputs(0, 1, 1, "CLEAR returns to code 0 and stays held");
        repeat (6) command(2'b01);
        expect_outputs(6, 1, 1, "code 6");

        // RELEASE: dac_on and code at once, hold 16 clocks later
        command(2'b10);
        expect_outputs(0, 0, 1, "RELEASE drops dac_on and code");
        clocks(15);
        expect_outputs(0, 0, 1, "hold still asserted 15 clocks after RELEASE");
        clocks(1);
        expect_outputs(0, 0, 0, "hold released 16 clocks after RELEASE");

        // STEP and CLEAR during the wait after HOLD
        command(2'b00);
        clocks(2);
        repeat (7) command(2'b01);
        expect_outputs(7, 1, 1, "code 7 before test_en falls");
        command(2'b11);
        clocks(237);
        expect_ready(0, "STEP and CLEAR keep the wait after HOLD");
        clocks(1);
        expect_ready(1, "ready 256 clocks after HOLD with commands in the wait");
        repeat (7) command(2'b01);

        // STEP or RELEASE on the clock right after HOLD
        command(2'b10);
        clocks(16);
        expect_outputs(0, 0, 0, "released before the arming cases");
        command_pair(2'b00, 2'b01);
        expect_outputs(1, 1, 1, "STEP on the arming clock is taken");
        clocks(254);
        expect_ready(0, "STEP on the arming clock keeps the wait after HOLD");
        clocks(1);
        expect_ready(1, "ready 256 clocks after HOLD with STEP on the arming clock");
        command(2'b10);
        clocks(16);
        command_pair(2'b00, 2'b10);
        expect_outputs(0, 0, 1, "RELEASE on the arming clock keeps dac_on low");
        clocks(15);
        expect_outputs(0, 0, 1, "hold still asserted 15 clocks after RELEASE on the arming clock");
        clocks(1);
        expect_outputs(0, 0, 0, "hold released 16 clocks after RELEASE on the arming clock");
        command(2'b00);
        clocks(2);
        repeat (7) command(2'b01);

        // test_en falling at code 7 with the clock stopped
        running = 1'b0;
        #20 test_en = 1'b0;
        #1 expect_outputs(0, 0, 0, "test_en low clears at once without a clock");
        #20 rst_n = 1'b0;
        #20 rst_n = 1'b1;
        #20 test_en = 1'b1;
        #1 expect_outputs(0, 0, 0, "nothing returns when test_en rises");
        running = 1'b1;
        clocks(5);
        expect_outputs(0, 0, 0, "outputs stay low until HOLD");
        command(2'b00);
        expect_outputs(0, 0, 1, "HOLD after return");

        $display("%0d checks, %0d failures", checks, failures);
        if (failures != 0) $fatal(1, "sequencer testbench failed");
        $finish;
    end

endmodule
