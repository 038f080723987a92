// Lonket test-charge sequencer

`timescale 1ns/1ps

module lonket_sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       test,
    input  logic [6:0] start_code,
    input  logic [6:0] code_step,
    input  logic [7:0] code_count,
    input  logic [3:0] strobe_count,
    input  logic       ovl,
    output logic [6:0] code,
    output logic       rst,
    output logic       inj,
    output logic       busy,
    output logic       ovf
);

    // Strobe and reset lengths in clock cycles
    localparam int BOOT_CYCLES  = 40;
    localparam int RESET_CYCLES = 20;
    localparam int STROBE_CYCLES = 28;
    localparam int CLOSE_CYCLES = 4;

    // Edges within a strobe, counted from the edge that raises rst (0)
    localparam int CODE_EDGE     = 1;
    localparam int INJ_LOW_EDGE  = 2;
    localparam int RST_LOW_EDGE  = RESET_CYCLES;
    localparam int INJ_HIGH_EDGE = RESET_CYCLES + 2;

    typedef enum logic [1:0] {
        BOOT,
        READOUT,
        STROBE,
        CLOSE
    } phase_t;

    phase_t     phase;
    logic [5:0] count;
    logic [1:0] release_sync;
    logic [1:0] test_sync;
    logic       test_seen;
    logic       test_was_seen;
    logic [1:0] ovl_sync;
    logic       ovl_seen;
    logic       armed;
    logic       new_code;
    logic [6:0] target;
    logic [6:0] step;
    logic [7:0] codes_left;
    logic [3:0] strobes_left;
    logic [3:0] strobes_per_code;

    // Release rst_n through two flops, so the machine leaves reset on a clean edge
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            release_sync <= 2'b00;
        else
            release_sync <= {release_sync[0], 1'b1};
    end

    // Synchronise test, which the tester drives on its own timing
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            test_sync <= 2'b00;
        else
            test_sync <= {test_sync[0], test};
    end

    assign test_seen = test_sync[1];

    // Synchronise ovl, which the overload comparator raises at any time
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            ovl_sync <= 2'b00;
        else
            ovl_sync <= {ovl_sync[0], ovl};
    end

    assign ovl_seen = ovl_sync[1];

    // Hold every overload seen outside the start-up reset until test rises.
    // A rise of test clears the flag even when no run starts, and an overload
    // on that same edge keeps it set.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            test_was_seen <= 1'b0;
            ovf <= 1'b0;
        end else begin
            test_was_seen <= test_seen;
            if (ovl_seen && phase != BOOT)
                ovf <= 1'b1;
            else if (test_seen && !test_was_seen)
                ovf <= 1'b0;
        end
    end

    // Run the mode and strobe sequence
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase <= BOOT;
            count <= '0;
            rst <= 1'b1;
            inj <= 1'b1;
            busy <= 1'b0;
            code <= '0;
            armed <= 1'b1;
            new_code <= 1'b0;
            target <= '0;
            step <= '0;
            codes_left <= '0;
            strobes_left <= '0;
            strobes_per_code <= '0;
        end else begin
            // A finished run starts again only after test has been low
            if (!test_seen)
                armed <= 1'b1;

            case (phase)
                BOOT: begin
                    // The synchroniser takes the first two edges, so count from the third
                    if (release_sync[1]) begin
                        if (count == 6'(BOOT_CYCLES - 2)) begin
                            rst <= 1'b0;
                            phase <= READOUT;
                            count <= '0;
                        end else begin
                            count <= count + 6'd1;
                        end
                    end
                end

                READOUT: begin
                    if (test_seen && armed)
                        armed <= 1'b0;

                    if (test_seen && armed && code_count != 0 && strobe_count != 0) begin
                        rst <= 1'b1;
                        busy <= 1'b1;
                        phase <= STROBE;
                        count <= '0;
                        new_code <= 1'b1;
                        target <= start_code;
                        step <= code_step;
                        codes_left <= code_count;
                        strobes_left <= strobe_count;
                        strobes_per_code <= strobe_count;
                    end else if (ovl_seen) begin
                        // Dump an overload through the closing reset, with inj already high
                        rst <= 1'b1;
                        phase <= CLOSE;
                        count <= '0;
                    end
                end

                STROBE: begin
                    if (!test_seen) begin
                        // Leave test through the closing reset, raising inj before rst can move
                        if (rst) begin
                            inj <= 1'b1;
                            phase <= CLOSE;
                            count <= '0;
                        end else if (!inj) begin
                            inj <= 1'b1;
                        end else begin
                            rst <= 1'b1;
                            phase <= CLOSE;
                            count <= '0;
                        end
                    end else begin
                        count <= count + 6'd1;

                        if (count == 6'(CODE_EDGE - 1) && new_code) begin
                            code <= target;
                            new_code <= 1'b0;
                        end

                        if (count == 6'(INJ_LOW_EDGE - 1))
                            inj <= 1'b0;

                        if (count == 6'(RST_LOW_EDGE - 1))
                            rst <= 1'b0;

                        if (count == 6'(INJ_HIGH_EDGE - 1))
                            inj <= 1'b1;

                        // Start the next strobe, the next code or the closing reset
                        if (count == 6'(STROBE_CYCLES - 1)) begin
                            rst <= 1'b1;
                            count <= '0;
                            if (strobes_left > 1) begin
                                strobes_left <= strobes_left - 4'd1;
                            end else if (codes_left > 1) begin
                                codes_left <= codes_left - 8'd1;
                                strobes_left <= strobes_per_code;
                                target <= target + step;
                                new_code <= 1'b1;
                            end else begin
                                phase <= CLOSE;
                            end
                        end
                    end
                end

                CLOSE: begin
                    count <= count + 6'd1;

                    // Park the DAC at code 0 under rst, so the ladder draws nothing in readout
                    if (count == 6'(CODE_EDGE - 1))
                        code <= '0;

                    if (count == 6'(CLOSE_CYCLES - 1)) begin
                        rst <= 1'b0;
                        busy <= 1'b0;
                        phase <= READOUT;
                        count <= '0;
                    end
                end

                default: begin
                    phase <= BOOT;
                    count <= '0;
                    rst <= 1'b1;
                    inj <= 1'b1;
                end
            endcase
        end
    end

endmodule
