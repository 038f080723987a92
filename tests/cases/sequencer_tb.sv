// Sequencer self-checking testbench

`timescale 1ns/1ps

module sequencer_tb;

    localparam int PERIOD = 500;
    localparam int SAMPLE_DELAY = 100;
    localparam int DRIVE_DELAY = 200;
    localparam int STROBE_CYCLES = 28;
    localparam int MAX_SAMPLES = 16384;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       test = 1'b0;
    logic [6:0] start_code = 7'd7;
    logic [6:0] code_step = 7'd15;
    logic [7:0] code_count = 8'd9;
    logic [3:0] strobe_count = 4'd2;
    logic       ovl = 1'b0;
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

    always #(PERIOD / 2) clk = ~clk;

    // One sample a cycle, taken after each rising edge
    logic [6:0] code_at [MAX_SAMPLES];
    logic       rst_at [MAX_SAMPLES];
    logic       inj_at [MAX_SAMPLES];
    logic       busy_at [MAX_SAMPLES];
    logic       ovf_at [MAX_SAMPLES];
    logic       rst_n_at [MAX_SAMPLES];
    logic       reset_event_at [MAX_SAMPLES];

    int  samples = 0;
    int  checks = 0;
    int  failures = 0;
    int  unknown_outputs = 0;
    bit  reset_seen = 1'b0;
    bit  monitor_on = 1'b0;

    // Expected run, as the testbench sees it
    int         run_start;
    int         run_codes;
    int         run_strobes;
    int         run_first;
    int         run_step;
    int         exit_edge;

    task automatic check(input bit ok, input string what, input int index);
        checks++;
        if (!ok) begin
            failures++;
            if (failures <= 40)
                $display("FAIL at sample %0d: %s (rst %b inj %b busy %b code %0d ovf %b)",
                         index, what, rst_at[index], inj_at[index], busy_at[index], code_at[index],
                         ovf_at[index]);
        end
    endtask

    always @(negedge rst_n) reset_seen = 1'b1;

    // Record and check the rules that hold on every clock
    always @(posedge clk) begin
        #(SAMPLE_DELAY);
        code_at[samples] = code;
        rst_at[samples] = rst;
        inj_at[samples] = inj;
        busy_at[samples] = busy;
        ovf_at[samples] = ovf;
        rst_n_at[samples] = rst_n;
        reset_event_at[samples] = reset_seen;
        reset_seen = !rst_n;
        if (monitor_on)
            check_cycle(samples);
        samples++;
    end

    task automatic check_cycle(input int i);
        int unknown;
        unknown = $countones({$isunknown(code), $isunknown(rst), $isunknown(inj), $isunknown(busy),
                              $isunknown(ovf)});
        if (unknown != 0)
            unknown_outputs += unknown;
        check(unknown == 0, "output unknown", i);

        if (!rst_n_at[i]) begin
            check(rst_at[i] && inj_at[i] && !busy_at[i] && code_at[i] == 0 && !ovf_at[i],
                  "rst_n low without rst, inj high, code 0 and ovf clear", i);
            return;
        end
        if (i == 0 || reset_event_at[i])
            return;

        check(!(rst_at[i] != rst_at[i - 1] && inj_at[i] != inj_at[i - 1]),
              "rst and inj changed on one edge", i);
        if (inj_at[i - 1] && !inj_at[i])
            check(rst_at[i - 1] && rst_at[i], "inj fell outside rst", i);
        if (code_at[i] != code_at[i - 1])
            check(rst_at[i - 1] && rst_at[i], "code changed outside rst", i);

        if (rst_at[i - 1] && !rst_at[i]) begin
            if (!inj_at[i - 1]) begin
                check(busy_at[i - 1] && busy_at[i], "rst fell with inj low outside a run", i);
            end else begin
                check(!busy_at[i] && code_at[i] == 0, "readout entered busy or off code 0", i);
                for (int k = 1; k <= 4; k++)
                    check(i - k >= 0 && rst_at[i - k] && inj_at[i - k] && !reset_event_at[i - k + 1],
                          "readout entered without a closing reset of 4 cycles", i);
            end
        end
    endtask

    // Expected outputs of a run, packed as {busy, rst, inj, code}
    function automatic logic [9:0] normal_run(input int i);
        int length, offset, strobe, phase, last;
        length = STROBE_CYCLES * run_codes * run_strobes;
        offset = i - run_start;
        last = (run_first + (run_codes - 1) * run_step) % 128;
        if (offset < 0)
            return {3'b001, 7'd0};
        if (offset < length) begin
            strobe = offset / STROBE_CYCLES;
            phase = offset % STROBE_CYCLES;
            return {1'b1, phase < 20, !(phase >= 2 && phase < 22),
                    code_of_strobe(phase >= 1 ? strobe : strobe - 1)};
        end
        if (offset < length + 4)
            return {3'b111, offset == length ? 7'(last) : 7'd0};
        return {3'b001, 7'd0};
    endfunction

    function automatic logic [6:0] code_of_strobe(input int strobe);
        if (strobe < 0)
            return 7'd0;
        return 7'((run_first + (strobe / run_strobes) * run_step) % 128);
    endfunction

    // Expected outputs when test is seen low on edge exit_edge
    function automatic logic [9:0] expected(input int i);
        logic [9:0] prior;
        int closing;
        if (exit_edge < 0 || i < exit_edge)
            return normal_run(i);
        prior = normal_run(exit_edge - 1);
        if (!prior[9] || (exit_edge - 1 - run_start) >= STROBE_CYCLES * run_codes * run_strobes)
            return normal_run(i);
        if (!prior[8] && !prior[7]) begin
            if (i == exit_edge)
                return {3'b101, prior[6:0]};
            closing = exit_edge + 1;
        end else begin
            closing = exit_edge;
        end
        if (i == closing)
            return {3'b111, prior[6:0]};
        if (i < closing + 4)
            return {3'b111, 7'd0};
        return {3'b001, 7'd0};
    endfunction

    task automatic compare(input int first, input int last, input string name);
        logic [9:0] want;
        for (int i = first; i <= last; i++) begin
            want = expected(i);
            check({busy_at[i], rst_at[i], inj_at[i], code_at[i]} === want,
                  $sformatf("%s: want busy %b rst %b inj %b code %0d",
                            name, want[9], want[8], want[7], want[6:0]), i);
        end
    endtask

    // Wait for the drive point of the next cycle and return its sample index
    task automatic next_cycle(output int index);
        @(posedge clk);
        #(DRIVE_DELAY);
        index = samples - 1;
    endtask

    task automatic cycles(input int count, output int index);
        for (int k = 0; k < count; k++)
            next_cycle(index);
    endtask

    task automatic set_config(input int first, input int step, input int codes, input int strobes);
        start_code = 7'(first);
        code_step = 7'(step);
        code_count = 8'(codes);
        strobe_count = 4'(strobes);
        run_first = first;
        run_step = step;
        run_codes = codes;
        run_strobes = strobes;
    endtask

    // Raise test and return the edge on which the run starts
    task automatic start_run(output int start);
        int index;
        next_cycle(index);
        test = 1'b1;
        start = index + 3;
        exit_edge = -1;
        run_start = start;
    endtask

    // Run up to count edges past the start, drop test, and check the exit
    task automatic abort_case(input int strobe, input int count, input string name);
        int start, index, drop;
        start_run(start);
        drop = start + STROBE_CYCLES * strobe + count - 2;
        while (samples - 1 < drop)
            next_cycle(index);
        test = 1'b0;
        exit_edge = index + 3;
        cycles(16, index);
        compare(start - 1, index, name);
        check(!busy_at[index] && !rst_at[index] && inj_at[index], {name, ": not back in readout"}, index);
        $display("sequencer_tb: test seen low at strobe %0d edge %0d (%s), back in readout",
                 strobe, count + 1, name);
        cycles(3, index);
    endtask

    // Expected outputs while the sequencer answers ovl, seen from edge seen to edge last, in readout
    function automatic logic [9:0] overload_resets(input int i, input int seen, input int last);
        for (int first = seen; first <= last; first += 5)
            if (i >= first && i < first + 4)
                return {3'b011, 7'd0};
        return {3'b001, 7'd0};
    endfunction

    // Raise ovl at the drive point for count cycles and return the first edge that sees it
    task automatic pulse_ovl(input int count, output int seen);
        int index;
        next_cycle(index);
        ovl = 1'b1;
        seen = index + 3;
        cycles(count, index);
        ovl = 1'b0;
    endtask

    task automatic check_flag(input int first, input int last, input bit want, input string what);
        for (int i = first; i <= last; i++)
            check(ovf_at[i] === want, what, i);
    endtask

    task automatic compare_overload(input int first, input int last, input int seen, input int count,
                                    input string name);
        logic [9:0] want;
        for (int i = first; i <= last; i++) begin
            want = overload_resets(i, seen, seen + count - 1);
            check({busy_at[i], rst_at[i], inj_at[i], code_at[i]} === want,
                  $sformatf("%s: want busy %b rst %b inj %b code %0d",
                            name, want[9], want[8], want[7], want[6:0]), i);
        end
    endtask

    // Raise ovl for one cycle so that the run sees it on the given edge of the given strobe
    task automatic overload_in_run(input int strobe, input int count, input int whole, input string name);
        int start, index, seen;
        start_run(start);
        while (samples - 1 < start + STROBE_CYCLES * strobe + count - 3)
            next_cycle(index);
        ovl = 1'b1;
        seen = index + 3;
        next_cycle(index);
        ovl = 1'b0;
        while (samples - 1 < start + whole + 10)
            next_cycle(index);
        compare(start - 1, index, name);
        check_flag(start, seen - 1, 1'b0, {name, ": ovf not cleared by test or set early"});
        check_flag(seen, index, 1'b1, {name, ": ovf not set"});
        $display("sequencer_tb: ovl seen on edge %0d of strobe %0d (%s), run unchanged, ovf set",
                 count, strobe, name);
        test = 1'b0;
        cycles(3, index);
    endtask


    int index;
    int release_index;
    int start;
    int end_index;

    initial begin
        $display("sequencer_tb: start");
        set_config(7, 15, 9, 2);

        // Reset, then release rst_n between edges with test already high
        #5 rst_n = 1'b0;
        #1 monitor_on = 1'b1;
        check(rst && inj && !busy && code == 0 && (^{code, rst, inj, busy}) !== 1'bx,
              "reset values", 0);
        test = 1'b1;
        cycles(10, index);
        @(posedge clk);
        #170;
        release_index = samples - 1;
        rst_n = 1'b1;
        cycles(42, index);
        for (int i = release_index + 1; i <= release_index + 40; i++)
            check(rst_at[i] && inj_at[i] && !busy_at[i], "start-up reset shorter than 40 cycles", i);
        check(!rst_at[release_index + 41] && inj_at[release_index + 41] && !busy_at[release_index + 41],
              "readout not entered on edge 41 after rst_n", release_index + 41);
        $display("sequencer_tb: start-up reset held for 40 cycles");

        // Full run, 9 codes of 2 strobes, then test held high without a restart
        run_start = release_index + 42;
        exit_edge = -1;
        end_index = run_start + STROBE_CYCLES * 18 + 4;
        while (samples - 1 < end_index + 100)
            next_cycle(index);
        compare(release_index + 41, index, "full run");
        begin
            int strobes_seen;
            int rst_high;
            strobes_seen = 0;
            for (int i = run_start; i < end_index; i++) begin
                if (inj_at[i - 1] && !inj_at[i]) begin
                    check(code_at[i] == code_of_strobe(strobes_seen), "strobe code", i);
                    strobes_seen++;
                end
            end
            check(strobes_seen == 18, $sformatf("%0d strobes, want 18", strobes_seen), end_index);
            rst_high = 0;
            for (int i = end_index - 1; rst_at[i]; i--)
                rst_high++;
            check(rst_high == 4, $sformatf("closing reset %0d cycles, want 4", rst_high), end_index);
            $display("sequencer_tb: full run gave %0d strobes, codes %0d to %0d, closing reset %0d cycles",
                     strobes_seen, code_of_strobe(0), code_of_strobe(17), rst_high);
        end
        check(!busy_at[index] && !rst_at[index], "run restarted while test stayed high", index);
        $display("sequencer_tb: no restart while test stays high");

        // Restart only after test has been low
        test = 1'b0;
        cycles(5, index);
        set_config(100, 9, 3, 1);
        start_run(start);
        end_index = start + STROBE_CYCLES * 3 + 4;
        while (samples - 1 < end_index + 10)
            next_cycle(index);
        compare(start - 1, index, "short run");
        $display("sequencer_tb: short run of codes 100, 109, 118 checked");
        test = 1'b0;
        cycles(3, index);

        // Test falling in every phase of a strobe
        set_config(7, 15, 9, 2);
        abort_case(0, 0, "reset phase, before the first code");
        abort_case(1, 0, "reset phase, inj high");
        abort_case(1, 1, "reset phase, where inj would fall");
        abort_case(1, 2, "reset phase, inj just fell");
        abort_case(1, 10, "reset phase, inj low");
        abort_case(1, 19, "reset phase, where rst would fall");
        abort_case(1, 20, "inject phase, inj low");
        abort_case(1, 21, "inject phase, where inj would rise");
        abort_case(1, 22, "inject phase, inj just rose");
        abort_case(1, 27, "inject phase, where the next strobe would start");
        abort_case(2, 0, "reset phase, where the next code would load");

        // Test falling in the closing reset
        set_config(7, 15, 1, 1);
        abort_case(1, 1, "closing reset");
        abort_case(1, 3, "closing reset, last cycle");

        // Empty runs
        set_config(7, 15, 0, 2);
        start_run(start);
        cycles(40, index);
        for (int i = start - 1; i <= index; i++)
            check(!busy_at[i] && !rst_at[i] && inj_at[i], "run with no codes", i);
        test = 1'b0;
        cycles(3, index);
        set_config(7, 15, 9, 0);
        start_run(start);
        cycles(40, index);
        for (int i = start - 1; i <= index; i++)
            check(!busy_at[i] && !rst_at[i] && inj_at[i], "run with no strobes", i);
        test = 1'b0;
        cycles(3, index);
        $display("sequencer_tb: runs with no codes or no strobes stay in readout");

        // rst_n asserted in an inject phase, then a fresh run after start-up
        set_config(7, 15, 9, 2);
        start_run(start);
        while (samples - 1 < start + 2 * STROBE_CYCLES + 20)
            next_cycle(index);
        check(!rst && !inj, "inject phase before rst_n", index);
        #50 rst_n = 1'b0;
        #1 check(rst && inj && !busy && code == 0, "rst_n did not reset asynchronously", index);
        cycles(5, index);
        @(posedge clk);
        #230;
        release_index = samples - 1;
        rst_n = 1'b1;
        run_start = release_index + 42;
        exit_edge = -1;
        cycles(42 + 2 * STROBE_CYCLES + 5, index);
        for (int i = release_index + 1; i <= release_index + 40; i++)
            check(rst_at[i] && inj_at[i] && !busy_at[i] && code_at[i] == 0, "start-up reset after rst_n", i);
        compare(release_index + 41, index, "run after rst_n");
        test = 1'b0;
        exit_edge = index + 3;
        cycles(12, index);
        compare(release_index + 41, index, "run after rst_n, exit");
        $display("sequencer_tb: rst_n mid-run resets at once and restarts the run after 40 cycles");

        // rst_n asserted in a reset phase
        start_run(start);
        while (samples - 1 < start + 5)
            next_cycle(index);
        #30 rst_n = 1'b0;
        #1 check(rst && inj && !busy && code == 0, "rst_n did not reset asynchronously", index);
        test = 1'b0;
        cycles(3, index);
        rst_n = 1'b1;
        cycles(45, index);
        check(!rst_at[index] && inj_at[index] && !busy_at[index], "readout after rst_n with test low", index);
        $display("sequencer_tb: rst_n in a reset phase with test low ends in readout");

        // Overload in readout, ovl falling once the reset has dumped the charge
        begin
            int first, seen;
            first = samples;
            pulse_ovl(3, seen);
            cycles(12, index);
            compare_overload(first, index, seen, 3, "overload in readout");
            check_flag(first, seen - 1, 1'b0, "ovf set before the overload");
            check_flag(seen, index, 1'b1, "ovf not set by the overload");
            $display("sequencer_tb: overload in readout, closing reset of 4 cycles from edge 3, ovf set");

            // A sustained overload resets again after each cycle of readout
            first = samples;
            pulse_ovl(12, seen);
            cycles(20, index);
            compare_overload(first, index, seen, 12, "sustained overload");
            check_flag(first, index, 1'b1, "ovf fell during a sustained overload");
            $display("sequencer_tb: sustained overload, closing resets repeated after one cycle of readout");
        end

        // Clearing ovf by a rise of test with no codes, which starts no run
        set_config(7, 15, 0, 2);
        start_run(start);
        cycles(8, index);
        check_flag(start - 3, start - 1, 1'b1, "ovf lost before test rose");
        check_flag(start, index, 1'b0, "ovf not cleared on the edge that sees test rise");
        for (int i = start - 1; i <= index; i++)
            check(!busy_at[i] && !rst_at[i] && inj_at[i], "empty run left readout", i);
        test = 1'b0;
        cycles(3, index);
        $display("sequencer_tb: ovf cleared on the edge that sees test rise");

        // ovl and test seen on one edge, where the overload keeps ovf set
        begin
            int first, seen;
            first = samples;
            next_cycle(index);
            ovl = 1'b1;
            test = 1'b1;
            seen = index + 3;
            next_cycle(index);
            ovl = 1'b0;
            cycles(12, index);
            compare_overload(first, index, seen, 1, "ovl and test on one edge");
            check_flag(seen, index, 1'b1, "ovf cleared on the edge that saw ovl");
            test = 1'b0;
            cycles(3, index);
            start_run(start);
            cycles(5, index);
            check_flag(start, index, 1'b0, "ovf not cleared by the next rise of test");
            test = 1'b0;
            cycles(3, index);
            $display("sequencer_tb: ovl on the edge that sees test rise keeps ovf set");
        end

        // Overload in each phase of a run, which runs on unchanged
        set_config(7, 15, 9, 2);
        overload_in_run(1, 0, STROBE_CYCLES * 18 + 4, "reset phase, where rst rises");
        overload_in_run(1, 2, STROBE_CYCLES * 18 + 4, "reset phase, where inj falls");
        overload_in_run(1, 10, STROBE_CYCLES * 18 + 4, "reset phase, inj low");
        overload_in_run(1, 20, STROBE_CYCLES * 18 + 4, "inject phase, where rst falls");
        overload_in_run(1, 22, STROBE_CYCLES * 18 + 4, "inject phase, where inj rises");
        overload_in_run(1, 25, STROBE_CYCLES * 18 + 4, "inject phase, inj high");
        set_config(7, 15, 1, 1);
        overload_in_run(1, 1, STROBE_CYCLES + 4, "closing reset");
        overload_in_run(1, 3, STROBE_CYCLES + 4, "closing reset, last cycle");

        // ovl seen on the edge where the closing reset ends, then once more in readout
        begin
            int seen;
            start_run(start);
            while (samples - 1 < start + STROBE_CYCLES + 4 - 3)
                next_cycle(index);
            ovl = 1'b1;
            seen = index + 3;
            cycles(2, index);
            ovl = 1'b0;
            cycles(20, index);
            for (int i = start - 1; i <= index; i++) begin
                logic [9:0] want;
                want = i <= seen ? normal_run(i) : overload_resets(i, seen + 1, seen + 1);
                check({busy_at[i], rst_at[i], inj_at[i], code_at[i]} === want,
                      $sformatf("ovl as the closing reset ends: want busy %b rst %b inj %b code %0d",
                                want[9], want[8], want[7], want[6:0]), i);
            end
            check_flag(seen, index, 1'b1, "ovf not set as the closing reset ends");
            test = 1'b0;
            cycles(3, index);
            $display("sequencer_tb: ovl as the closing reset ends gives one cycle of readout, then a closing reset");
        end

        // ovl during the start-up reset, which ignores it and leaves ovf clear
        #30 rst_n = 1'b0;
        ovl = 1'b1;
        cycles(5, index);
        @(posedge clk);
        #230;
        release_index = samples - 1;
        rst_n = 1'b1;
        cycles(30, index);
        ovl = 1'b0;
        cycles(20, index);
        for (int i = release_index + 1; i <= release_index + 40; i++)
            check(rst_at[i] && inj_at[i] && !busy_at[i] && code_at[i] == 0, "start-up reset with ovl high", i);
        for (int i = release_index + 41; i <= index; i++)
            check(!rst_at[i] && inj_at[i] && !busy_at[i], "readout after a start-up reset with ovl high", i);
        check_flag(release_index + 1, index, 1'b0, "ovf set by ovl during the start-up reset");
        $display("sequencer_tb: ovl ignored during the start-up reset, ovf stays clear");

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        if (failures != 0)
            $fatal(1, "sequencer_tb: %0d of %0d checks failed", failures, checks);
        $finish;
    end

endmodule
