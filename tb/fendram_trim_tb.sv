// fendram trim testbench

`timescale 1ns/1ps

// one trim and macro, with its own clock and cases
module fendram_trim_tb_unit #(
    parameter int STEP_CYCLES = 3200
);

    localparam int  CODE_BITS   = 7;
    localparam int  HALF_PERIOD = 10;
    localparam real PERIOD_NS   = 2.0 * HALF_PERIOD;
    localparam int  TOP_CODE    = (1 << CODE_BITS) - 1;

    // Every read of a trial comes less than this many cycles after the end of its wait, counted
    // from the write before the wait. A retention within this margin above a code's wait can pass
    // or fail that code, so such a case is ambiguous and fails.
    localparam int MARGIN_CYCLES = 64;

    // cycle limit of one search: eight passes at the top code in every trial
    localparam longint SEARCH_LIMIT = 64'd8 * CODE_BITS * (TOP_CODE * STEP_CYCLES + 256);

    // a wait is taken as this many writes in a row to one word
    localparam int WAIT_RUN = 100;

    // The clock runs only while this unit has a case, so the other unit's idle cycles cost nothing.
    logic clk = 1'b0;
    logic running = 1'b0;
    always begin
        wait (running);
        #HALF_PERIOD clk = 1'b1;
        #HALF_PERIOD clk = 1'b0;
    end

    // Cycles are counted from the time the clock has run, because a counter in the clock loop
    // costs about as much as the clock itself.
    realtime run_start = 0;
    longint  run_cycles = 0;

    task run_clock();
        run_start = $realtime;
        running   = 1'b1;
    endtask

    task stop_clock();
        run_cycles += $rtoi(($realtime - run_start) / PERIOD_NS);
        running     = 1'b0;
    endtask

    function automatic longint cycles();
        return running ? run_cycles + $rtoi(($realtime - run_start) / PERIOD_NS) : run_cycles;
    endfunction

    logic                 rst_n = 1'b1;
    logic                 start = 1'b0;
    logic                 busy, valid, fail, saturated;
    logic [CODE_BITS-1:0] code;
    logic                 host_en = 1'b0, host_we = 1'b0, host_ref = 1'b0;
    logic [3:0]           host_a = '0;
    logic [15:0]          host_d = '0;
    logic [15:0]          host_q;
    logic                 mem_en, mem_we, mem_ref;
    logic [3:0]           mem_a;
    logic [15:0]          mem_d, mem_q;

    fendram_trim #(
        .CODE_BITS   (CODE_BITS),
        .STEP_CYCLES (STEP_CYCLES)
    ) dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .start     (start),
        .busy      (busy),
        .valid     (valid),
        .fail      (fail),
        .saturated (saturated),
        .code      (code),
        .host_en   (host_en),
        .host_we   (host_we),
        .host_ref  (host_ref),
        .host_a    (host_a),
        .host_d    (host_d),
        .host_q    (host_q),
        .mem_en    (mem_en),
        .mem_we    (mem_we),
        .mem_ref   (mem_ref),
        .mem_a     (mem_a),
        .mem_d     (mem_d),
        .mem_q     (mem_q)
    );

    fendram_macro_model model (
        .CLK (clk),
        .EN  (mem_en),
        .WE  (mem_we),
        .REF (mem_ref),
        .A   (mem_a),
        .D   (mem_d),
        .Q   (mem_q)
    );

    // An output that turns unknown after the first reset is counted where it changes, which
    // keeps the waits cheap. The reset case checks every cycle of its own.
    logic   reset_seen = 1'b0;
    logic   outputs_unknown;
    integer unknown_outputs = 0;
    assign outputs_unknown = ^{busy, valid, fail, saturated, code, host_q, mem_en, mem_we, mem_ref, mem_a, mem_d} === 1'bx;
    always @(negedge rst_n) reset_seen = 1'b1;
    always @(posedge outputs_unknown)
        if (reset_seen) unknown_outputs++;

    // A wait is a run of writes to one word. The last change of the port lines marks its start.
    longint port_change = 0;
    always @(mem_en, mem_we, mem_ref, mem_a) port_change = cycles();

    function automatic bit in_wait();
        return mem_en === 1'b1 && mem_we === 1'b1 && mem_ref === 1'b0 && cycles() - port_change >= WAIT_RUN;
    endfunction

    integer cases = 0;
    integer failures = 0;

    task automatic report(input string name, input bit passed, input string detail);
        cases++;
        if (!passed) failures++;
        $display("case %s: %s: step %0d cycles, %s", name, passed ? "pass" : "FAIL", STEP_CYCLES, detail);
    endtask

    // expected outcome from the shortest retention of the case
    task automatic expect_for(input real retention_us, output int code_expected,
                              output bit valid_expected, output bit fail_expected,
                              output bit saturated_expected, output bit ambiguous);
        int  longest, first_failing;
        real wait_ns;
        longest       = 0;
        first_failing = TOP_CODE + 1;
        for (int trial = 1; trial <= TOP_CODE; trial++) begin
            wait_ns = trial * STEP_CYCLES * PERIOD_NS;
            if (wait_ns + MARGIN_CYCLES * PERIOD_NS <= retention_us * 1000.0)
                longest = trial;
            if (wait_ns >= retention_us * 1000.0 && first_failing > TOP_CODE)
                first_failing = trial;
        end
        ambiguous = longest + 1 != first_failing;
        saturated_expected = longest == TOP_CODE;
        if (longest < 2) begin
            code_expected  = 0;
            valid_expected = 1'b0;
            fail_expected  = 1'b1;
        end else begin
            code_expected  = longest / 2;
            valid_expected = 1'b1;
            fail_expected  = 1'b0;
        end
    endtask

    task automatic reset_trim(input int length);
        @(negedge clk) rst_n = 1'b0;
        repeat (length) @(negedge clk);
        rst_n = 1'b1;
    endtask

    task automatic pulse_start();
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
    endtask

    // One search from start to the end of busy. The task is static, because Icarus 12 stops on
    // an assertion when an automatic task disables its forked wait.
    longint search_first;
    task search(output bit started, output bit finished, output longint spent);
        pulse_start();
        started      = busy === 1'b1;
        search_first = cycles();
        fork
            wait (busy !== 1'b1);
            #(SEARCH_LIMIT * PERIOD_NS);
        join_any
        disable fork;
        @(negedge clk);
        finished = busy === 1'b0;
        spent    = cycles() - search_first;
    endtask

    // search, then judge code, valid and fail against the expected outcome
    task automatic judged_search(input string name);
        int     code_expected;
        bit     valid_expected, fail_expected, saturated_expected, ambiguous, started, finished, passed;
        integer unknown_inputs_before, unknown_before;
        longint spent;
        real    shortest;
        string  detail;

        shortest = model.shortest_us();
        expect_for(shortest, code_expected, valid_expected, fail_expected, saturated_expected, ambiguous);
        unknown_inputs_before = model.unknown_inputs;
        unknown_before  = unknown_outputs;
        search(started, finished, spent);

        passed = started && finished && !ambiguous && code === code_expected
                 && valid === valid_expected && fail === fail_expected && saturated === saturated_expected
                 && model.unknown_inputs == unknown_inputs_before && unknown_outputs == unknown_before;
        detail = $sformatf("shortest retention %0.1f us, code %0d valid %b fail %b saturated %b after %0d cycles, expected code %0d valid %b fail %b saturated %b",
                           shortest, code, valid, fail, saturated, spent, code_expected, valid_expected, fail_expected,
                           saturated_expected);
        if (!started) detail = {detail, ", busy never rose"};
        if (!finished) detail = {detail, ", no end within the cycle limit"};
        if (ambiguous) detail = {detail, ", retention within the margin of a code boundary"};
        if (model.unknown_inputs != unknown_inputs_before) detail = {detail, ", unknown macro inputs"};
        if (unknown_outputs != unknown_before) detail = {detail, ", unknown outputs"};
        report(name, passed, detail);
    endtask

    task automatic fresh_case(input string name);
        reset_trim(2);
        judged_search(name);
    endtask

    // reset from power-up: no output may be unknown in any cycle during reset or after it
    task automatic reset_case();
        integer unknown_cycles;
        unknown_cycles = 0;
        repeat (3) @(negedge clk);
        rst_n = 1'b0;
        repeat (20) begin
            @(posedge clk);
            if (outputs_unknown) unknown_cycles++;
            @(negedge clk);
            if (outputs_unknown) unknown_cycles++;
            rst_n = 1'b1;
        end
        report("reset_outputs_known", unknown_cycles == 0
               && busy === 1'b0 && valid === 1'b0 && fail === 1'b0 && saturated === 1'b0 && code === '0,
               $sformatf("%0d clock edges with an unknown output, busy %b valid %b fail %b saturated %b code %0d after reset",
                         unknown_cycles, busy, valid, fail, saturated, code));
    endtask

    // host ports pass through while the trim is idle
    task automatic host_case();
        bit    passed;
        string detail;
        passed = 1'b1;
        detail = "";

        // write a word through the mux
        @(negedge clk);
        host_en  = 1'b1;
        host_we  = 1'b1;
        host_ref = 1'b0;
        host_a   = 4'd5;
        host_d   = 16'h1234;
        #1;
        if (!(mem_en === 1'b1 && mem_we === 1'b1 && mem_ref === 1'b0 && mem_a === 4'd5 && mem_d === 16'h1234)) begin
            passed = 1'b0;
            detail = {detail, " write not passed through"};
        end

        // refresh it, then read it back
        @(negedge clk);
        host_we  = 1'b0;
        host_ref = 1'b1;
        host_a   = 4'd5;
        host_d   = 16'hFFFF;
        #1;
        if (!(mem_ref === 1'b1 && mem_we === 1'b0 && mem_d === 16'hFFFF)) begin
            passed = 1'b0;
            detail = {detail, " refresh not passed through"};
        end
        @(negedge clk);
        host_ref = 1'b0;
        @(negedge clk);
        host_en = 1'b0;
        if (host_q !== 16'h1234) begin
            passed = 1'b0;
            detail = {detail, $sformatf(" read back %h", host_q)};
        end

        if (passed) detail = " a write, refresh and read reached the macro, Q 1234";
        report("host_idle_passthrough", passed, detail.substr(1, detail.len() - 1));
    endtask

    // host writes during a trim must not reach the macro
    task automatic host_busy_case();
        reset_trim(2);
        host_en = 1'b1;
        host_we = 1'b1;
        host_a  = 4'd3;
        host_d  = 16'hFFFF;
        judged_search("host_writes_during_trim");
        host_en = 1'b0;
        host_we = 1'b0;
        host_a  = '0;
        host_d  = '0;
    endtask

    // reset in a wait of the third trial, after a trial has passed, then a whole search again
    task automatic reset_in_wait_case(input int wait_number);
        integer waits;
        bit     waiting, cleared;
        reset_trim(2);
        pulse_start();
        waits   = 0;
        waiting = 1'b0;
        while (waits < wait_number && busy === 1'b1) begin
            @(negedge clk);
            if (in_wait() && !waiting) waits++;
            waiting = in_wait();
        end
        rst_n = 1'b0;
        @(negedge clk);
        cleared = busy === 1'b0 && valid === 1'b0 && fail === 1'b0 && saturated === 1'b0 && code === '0 && mem_en === 1'b0;
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        @(negedge clk);
        if (!cleared || waits != wait_number)
            report("reset_during_wait", 1'b0,
                   $sformatf("reset came in wait %0d, busy %b valid %b fail %b code %0d in reset",
                             waits, busy, valid, fail, code));
        else
            judged_search("reset_during_wait");
    endtask

endmodule

module fendram_trim_tb;

    // The production step holds the cases whose codes fall where the retention figures put them.
    // The searches that run to code 127 or restart use a short step, because at 3,200 cycles a
    // step they would take most of the run.
    fendram_trim_tb_unit #(.STEP_CYCLES(3200)) production ();
    fendram_trim_tb_unit #(.STEP_CYCLES(100)) short_step ();

    initial begin
        $display("fendram trim testbench: CODE_BITS %0d, steps of %0d and %0d cycles at %0.1f ns",
                 production.CODE_BITS, production.STEP_CYCLES, short_step.STEP_CYCLES, production.PERIOD_NS);

        production.run_clock();
        production.reset_case();
        production.host_case();

        // parts of the retention table, whose codes the traffic sets
        production.model.load_corner(production.model.CORNER_FF);
        production.fresh_case("ff_table");
        production.model.load_corner(production.model.CORNER_FS);
        production.fresh_case("fs_table");
        production.model.load_corner(production.model.CORNER_TT);
        production.fresh_case("tt_table");

        // uniform parts around code boundaries, a step being 64 us
        production.model.fill(639.0, 639.0);
        production.fresh_case("just_under_10_steps");
        production.model.fill(642.0, 642.0);
        production.fresh_case("just_over_10_steps");
        production.model.fill(1279.0, 1279.0);
        production.fresh_case("just_under_20_steps");
        production.model.fill(127.0, 127.0);
        production.fresh_case("just_under_2_steps");
        production.model.fill(130.0, 130.0);
        production.fresh_case("just_over_2_steps");
        production.model.fill(0.2, 0.2);
        production.fresh_case("none_passing");
        production.stop_clock();

        short_step.run_clock();
        short_step.model.fill(5000.0, 5000.0);
        short_step.fresh_case("all_passing");

        // Code 64 fails in its first pass and code 32 passes all eight, so wait 10 is the first of
        // code 48, after the search has kept a passing code.
        short_step.model.fill(75.5, 75.5);
        short_step.reset_in_wait_case(10);

        short_step.model.fill(21.5, 21.5);
        short_step.host_busy_case();

        // One weak cell keeps 60% of its part's retention, as a cell four sigma down does, so in
        // a part of 200 us it moves the code from 49 to 29. These run at the short step, which
        // reads the same rows in the same order.
        short_step.model.fill(1.0e6, 200.0);
        short_step.model.set_cell(0, 5, 120.0, 200.0);
        short_step.fresh_case("weak_0_row_0");
        short_step.model.fill(1.0e6, 200.0);
        short_step.model.set_cell(7, 10, 1.0e6, 120.0);
        short_step.fresh_case("weak_1_row_7");
        short_step.model.fill(1.0e6, 200.0);
        short_step.model.set_dummy(0, 6, 120.0);
        short_step.fresh_case("weak_dummy_1");
        short_step.model.fill(1.0e6, 200.0);
        short_step.model.set_cell(3, 4, 1.0e6, 120.0);
        short_step.fresh_case("weak_1_even_column");

        // Parts that hold far longer without traffic: the whole part, one cell and one dummy 1.
        // A trim that makes too little traffic stores too long a code for each.
        short_step.model.fill_traffic(1.0e6, 5000.0, 200.0);
        short_step.fresh_case("traffic_far_below_quiet");
        short_step.model.fill(1.0e6, 200.0);
        short_step.model.set_cell_traffic(3, 4, 200.0, 120.0);
        short_step.fresh_case("weak_1_under_traffic");
        short_step.model.fill(1.0e6, 200.0);
        short_step.model.set_dummy_traffic(1, 6, 200.0, 120.0);
        short_step.fresh_case("weak_dummy_under_traffic");
        short_step.stop_clock();

        $display("summary: %0d cases, %0d failed, %0d cycles",
                 production.cases + short_step.cases, production.failures + short_step.failures,
                 production.cycles() + short_step.cycles());
        $finish;
    end

endmodule
