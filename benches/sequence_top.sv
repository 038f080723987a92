// Sequence bench logic

`timescale 1ns/1ps

module sequence_top #(
    parameter int STROBES = 2,
    parameter int STEP = 15,
    parameter int COUNT = 9
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       test,
    input  logic       ovl,
    output logic [6:0] code,
    output logic       rst,
    output logic       inj,
    output logic       busy,
    output logic       ovf
);

    // Codes from 7 in steps of STEP, STROBES strobes each
    lonket_sequencer sequencer (
        .clk          (clk),
        .rst_n        (rst_n),
        .test         (test),
        .start_code   (7'd7),
        .code_step    (7'(STEP)),
        .code_count   (8'(COUNT)),
        .strobe_count (4'(STROBES)),
        .ovl          (ovl),
        .code         (code),
        .rst          (rst),
        .inj          (inj),
        .busy         (busy),
        .ovf          (ovf)
    );

endmodule
