// Logic bench top

`timescale 1ns/1ps

module logic_top (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       test,
    input  logic       setting,
    input  logic       ovl,
    output logic [6:0] code,
    output logic       rst,
    output logic       inj,
    output logic       busy,
    output logic       ovf
);

    logic [6:0] start_code;
    logic [6:0] code_step;
    logic [7:0] code_count;
    logic [3:0] strobe_count;

    // Two register settings, picked by the tester's setting line
    always_comb begin
        if (setting) begin
            start_code = 7'd3;
            code_step = 7'd41;
            code_count = 8'd4;
            strobe_count = 4'd2;
        end else begin
            start_code = 7'd7;
            code_step = 7'd15;
            code_count = 8'd9;
            strobe_count = 4'd2;
        end
    end

    lonket_sequencer sequencer (
        .clk          (clk),
        .rst_n        (rst_n),
        .test         (test),
        .start_code   (start_code),
        .code_step    (code_step),
        .code_count   (code_count),
        .strobe_count (strobe_count),
        .ovl          (ovl),
        .code         (code),
        .rst          (rst),
        .inj          (inj),
        .busy         (busy),
        .ovf          (ovf)
    );

endmodule
