// Test-mode sequencer that steps the test DAC and holds the offset loop on tester commands.
`timescale 1ns / 1ps

module sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       test_en,
    input  logic       cmd_valid,
    input  logic [1:0] cmd,
    output logic [2:0] code,
    output logic       dac_on,
    output logic       hold,
    output logic       ready
);

    localparam logic [1:0] CMD_HOLD    = 2'b00;
    localparam logic [1:0] CMD_STEP    = 2'b01;
    localparam logic [1:0] CMD_RELEASE = 2'b10;
    localparam logic [1:0] CMD_CLEAR   = 2'b11;

    localparam logic [7:0] RELEASE_WAIT = 8'd15;   // hold falls on the 16th clock after RELEASE
    localparam logic [3:0] SETTLE_WAIT  = 4'd15;   // ready on the 15th clock after STEP or CLEAR
    localparam logic [7:0] HOLD_WAIT    = 8'd255;  // ready on the 256th clock after HOLD

    typedef enum logic [1:0] {
        IDLE      = 2'b00,
        ARMING    = 2'b01,
        HELD      = 2'b11,
        RELEASING = 2'b10
    } state_t;

    // Leaving test mode or reset clears every flop at once, so nothing held or coded
    // survives into normal mode, and normal mode needs no running clock.
    logic clear_n;
    assign clear_n = rst_n & test_en;

    // TEST_EN SYNCHRONISER
    logic [1:0] enable_sync;
    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n) enable_sync <= 2'b00;
        else          enable_sync <= {enable_sync[0], 1'b1};
    end

    logic accept;
    assign accept = enable_sync[1] & cmd_valid;

    // SEQUENCE
    state_t     state;
    logic [7:0] count;

    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n) begin
            state  <= IDLE;
            count  <= 8'd0;
            code   <= 3'd0;
            dac_on <= 1'b0;
            hold   <= 1'b0;
        end else begin
            if (count != 8'd0) count <= count - 8'd1;

            case (state)
                IDLE: begin
                    if (accept && cmd == CMD_HOLD) begin
                        state <= ARMING;
                        hold  <= 1'b1;
                    end
                end

                // The DAC's gated bias settles for about 0.9 us after dac_on rises, so
                // ready waits 2.56 us at the fastest tester clock of 100 MHz.
                // A command on the arming clock is taken as if already held, so the tester
                // never loses one. CLEAR and HOLD change nothing there.
                ARMING: begin
                    state  <= HELD;
                    dac_on <= 1'b1;
                    code   <= 3'd0;
                    count  <= HOLD_WAIT;
                    if (accept && cmd == CMD_STEP) code <= 3'd1;
                    if (accept && cmd == CMD_RELEASE) begin
                        state  <= RELEASING;
                        dac_on <= 1'b0;
                        count  <= RELEASE_WAIT;
                    end
                end

                HELD: begin
                    if (accept) begin
                        case (cmd)
                            // A command during the wait after HOLD leaves the count alone,
                            // so the wait is never shortened.
                            CMD_STEP: begin
                                if (code != 3'd7) code <= code + 3'd1;
                                if (count[7:4] == 4'd0) count[3:0] <= SETTLE_WAIT;
                            end
                            CMD_CLEAR: begin
                                code <= 3'd0;
                                if (count[7:4] == 4'd0) count[3:0] <= SETTLE_WAIT;
                            end
                            CMD_RELEASE: begin
                                state  <= RELEASING;
                                dac_on <= 1'b0;
                                code   <= 3'd0;
                                count  <= RELEASE_WAIT;
                            end
                            default: ;
                        endcase
                    end
                end

                RELEASING: begin
                    if (accept && cmd == CMD_HOLD) begin
                        state <= ARMING;
                    end else if (count == 8'd0) begin
                        state <= IDLE;
                        hold  <= 1'b0;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

    assign ready = (state == HELD) && (count == 8'd0);

endmodule
