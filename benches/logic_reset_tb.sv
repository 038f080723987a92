// Sequencer reset test

`timescale 1ns/1ps

module logic_reset_tb;

    localparam int PERIOD = 500;
    localparam int SAMPLE = 50;

    logic       clk = 1'bx;
    logic       rst_n = 1'bx;
    logic       test = 1'bx;
    logic [6:0] start_code = 'x;
    logic [6:0] code_step = 'x;
    logic [7:0] code_count = 'x;
    logic [3:0] strobe_count = 'x;
    logic       ovl = 1'bx;
    logic [6:0] code;
    logic       rst;
    logic       inj;
    logic       busy;
    logic       ovf;

    lonket_sequencer dut (
        .clk(clk),
        .rst_n(rst_n),
        .test(test),
        .start_code(start_code),
        .code_step(code_step),
        .code_count(code_count),
        .strobe_count(strobe_count),
        .ovl(ovl),
        .code(code),
        .rst(rst),
        .inj(inj),
        .busy(busy),
        .ovf(ovf)
    );

    int  samples = 0;
    int  unknown_outputs = 0;
    int  failures = 0;
    bit  sampling = 1'b0;
    bit  clock_on = 1'b0;
    bit  scramble = 1'b0;
    int  seed = 7;
    // expected outputs, packed as {ovf, busy, rst, inj, code}; x means not checked
    logic [10:0] want = 'x;

    // Sample every output on a fixed grid, with or without a clock
    always #(SAMPLE) begin
        if (sampling) begin
            int unknown;
            unknown = $countones({$isunknown(code[6]), $isunknown(code[5]), $isunknown(code[4]),
                                  $isunknown(code[3]), $isunknown(code[2]), $isunknown(code[1]),
                                  $isunknown(code[0]), $isunknown(rst), $isunknown(inj),
                                  $isunknown(busy), $isunknown(ovf)});
            samples++;
            unknown_outputs += unknown;
            if (unknown != 0 && unknown_outputs <= 40 * 11)
                $display("logic_reset_tb: unknown output at %0t ns: code %b rst %b inj %b busy %b ovf %b",
                         $time, code, rst, inj, busy, ovf);
            if (!$isunknown(want) && {ovf, busy, rst, inj, code} !== want) begin
                failures++;
                if (failures <= 40)
                    $display("logic_reset_tb: at %0t ns want ovf %b busy %b rst %b inj %b code %0d, got %b %b %b %b %b",
                             $time, want[10], want[9], want[8], want[7], want[6:0], ovf, busy, rst, inj, code);
            end
        end
    end

    // Run the clock only when the tester does
    always begin
        #(PERIOD / 2);
        if (clock_on)
            clk = (clk === 1'b1) ? 1'b0 : 1'b1;
    end

    // Toggle test, ovl and the settings at odd times, or float them
    always begin
        #(37 + $urandom(seed) % 400);
        if (scramble) begin
            case ($urandom(seed) % 4)
                0: test = 1'bx;
                1: test = 1'bz;
                default: test = $urandom(seed) % 2;
            endcase
            case ($urandom(seed) % 4)
                0: ovl = 1'bx;
                1: ovl = 1'bz;
                default: ovl = $urandom(seed) % 2;
            endcase
            start_code = $urandom(seed);
            code_step = ($urandom(seed) % 3 == 0) ? 'x : $urandom(seed);
            code_count = ($urandom(seed) % 3 == 0) ? 'z : $urandom(seed);
            strobe_count = ($urandom(seed) % 3 == 0) ? 'x : $urandom(seed);
        end
    end

    localparam logic [10:0] RESET_STATE = {4'b0011, 7'd0};
    localparam logic [10:0] READOUT_STATE = {4'b0001, 7'd0};

    initial begin
        $display("logic_reset_tb: start");

        // Apply reset with the clock and every other input unknown
        #200 rst_n = 1'b0;
        #1 sampling = 1'b1;
        want = RESET_STATE;
        #(10 * PERIOD);
        $display("logic_reset_tb: reset held with clk, test, ovl and settings unknown");

        // Start the clock and scramble the other inputs while reset is held
        clock_on = 1'b1;
        scramble = 1'b1;
        #(60 * PERIOD);
        $display("logic_reset_tb: reset held with the clock running and inputs toggling or floating");

        // Glitch the clock through unknown and floating levels
        clock_on = 1'b0;
        repeat (8) begin
            #(PERIOD / 4) clk = 1'bx;
            #(PERIOD / 4) clk = 1'bz;
            #(PERIOD / 4) clk = 1'b1;
            #(PERIOD / 4) clk = 1'b0;
        end
        clock_on = 1'b1;
        $display("logic_reset_tb: reset held through clock glitches");

        // Release reset between edges with test and ovl low and the settings still scrambled
        scramble = 1'b0;
        test = 1'b0;
        ovl = 1'b0;
        start_code = 'x;
        code_step = 'x;
        code_count = 'x;
        strobe_count = 'x;
        @(posedge clk);
        #170 rst_n = 1'b1;
        want = 'x;
        repeat (38) @(posedge clk);
        #1 want = RESET_STATE;
        repeat (2) @(posedge clk);
        #1 want = 'x;
        repeat (2) @(posedge clk);
        #1 want = READOUT_STATE;
        #(20 * PERIOD);
        $display("logic_reset_tb: start-up reset ended in readout with the settings unknown");

        // Start a run, then assert reset in its inject phase with every input unknown
        want = 'x;
        start_code = 7'd100;
        code_step = 7'd9;
        code_count = 8'd3;
        strobe_count = 4'd2;
        test = 1'b1;
        repeat (3 + 28 + 10) @(posedge clk);
        #120 ovl = 1'b1;
        repeat (2) @(posedge clk);
        #120 ovl = 1'b0;
        repeat (9) @(posedge clk);
        #120;
        if (rst !== 1'b0 || inj !== 1'b0 || busy !== 1'b1 || ovf !== 1'b1) begin
            failures++;
            $display("logic_reset_tb: run not in its inject phase with ovf set before the reset (rst %b inj %b busy %b ovf %b)",
                     rst, inj, busy, ovf);
        end
        rst_n = 1'b0;
        test = 1'bx;
        ovl = 1'bx;
        start_code = 'x;
        code_step = 'x;
        code_count = 'x;
        strobe_count = 'x;
        #1 want = RESET_STATE;
        scramble = 1'b1;
        #(20 * PERIOD);
        $display("logic_reset_tb: reset asserted in an inject phase with ovf set, inputs unknown");

        sampling = 1'b0;
        $display("samples = %0d", samples);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
