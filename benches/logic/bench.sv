// shelgain logic bench

`timescale 1ns / 1ps

module logic_bench;

    localparam int  ready_cycles = 32;
    localparam real vdda = 1.2;
    localparam real gain = 2.0;
    localparam real input_amplitude = 0.25;
    localparam real settle = 1.0;
    localparam real lead = 1.0;
    localparam real stop_time = 2000.0;
    localparam int  least_scored = 100;

    // Output tolerances in V, 0.25% of the 1 V differential full scale and the common-mode limit
    localparam real difference_tolerance = 2.5e-3;
    localparam real common_tolerance = 5e-3;

    typedef enum int {ready_count, reset_drop, release_edge, clock_stop, output_valid, check_count} check_type;

    logic       clk = 1'b0;
    logic       rst_n;
    logic [4:0] trim = 5'b10000;
    real        inp = vdda / 2.0;
    real        inn = vdda / 2.0;
    real        outp;
    real        outn;
    logic       ready;
    logic       run;

    real        high_time = 25.0;
    real        low_time = 25.0;
    int         edges = 0;
    int         since_run = -1;
    int         run_edge = -1;
    int         step = 0;
    real        applied = 0.0;
    real        sampled = 0.0;
    logic       sample_ready = 1'b0;
    logic       stopped = 1'b0;
    int         scored = 0;
    real        release_offsets [5] = '{0.1, 0.001, 0.0, -0.001, -0.1};
    int         failures [check_count];
    int         checks [check_count];

    shelgain dut (
        .clk   (clk),
        .rst_n (rst_n),
        .trim  (trim),
        .inp   (inp),
        .inn   (inn),
        .outp  (outp),
        .outn  (outn),
        .ready (ready)
    );

    assign run = dut.run;

    // Count one check and report a failure
    function automatic void judge(check_type check, logic passed, string message);
        checks[check]++;
        if (!passed) begin
            failures[check]++;
            $display("logic bench: FAIL %s at %0.3f ns: %s", check.name(), $realtime, message);
        end
    endfunction

    function automatic real magnitude(real value);
        return value < 0.0 ? -value : value;
    endfunction

    // Score the output at the end of phase 2
    // Only a sample taken with ready high is scored, so the common-mode start-up is never judged.
    function automatic void score();
        real difference;
        real common;
        if (ready !== 1'b1 || sample_ready !== 1'b1) return;
        difference = outp - outn;
        common = (outp + outn) / 2.0;
        scored++;
        judge(output_valid, magnitude(difference - gain * sampled) <= difference_tolerance,
              $sformatf("differential output %0.6f V, expected %0.6f V", difference, gain * sampled));
        judge(output_valid, magnitude(common - vdda / 2.0) <= common_tolerance,
              $sformatf("output common mode %0.6f V, expected %0.6f V", common, vdda / 2.0));
    endfunction

    // Drive the next input in mid phase 2
    function automatic void next_input();
        step++;
        applied = input_amplitude * $sin(0.9 * step);
        inp = vdda / 2.0 + applied / 2.0;
        inn = vdda / 2.0 - applied / 2.0;
    endfunction

    // Raise clk and check the sequencer after it
    task automatic rise();
        logic run_before;
        logic expected;
        run_before = run;
        clk = 1'b1;
        edges++;
        #settle;
        if (rst_n !== 1'b1) begin
            since_run = -1;
            judge(reset_drop, run === 1'b0 && ready === 1'b0,
                  $sformatf("run %b ready %b with reset asserted", run, ready));
            return;
        end
        if (run === 1'b1 && run_before === 1'b1) begin
            since_run++;
        end else if (run === 1'b1) begin
            since_run = 0;
            run_edge = edges;
        end else begin
            since_run = -1;
        end
        expected = since_run >= ready_cycles;
        judge(ready_count, ready === expected,
              $sformatf("ready %b, %0d edges after run, run %b", ready, since_run, run));
    endtask

    // Run one cycle from phase 2, with optional stops in either level
    task automatic cycle(real extra_low = 0.0, real extra_high = 0.0);
        #(low_time / 2.0);
        next_input();
        if (extra_low > 0.0) hold_still(extra_low);
        #(low_time / 2.0 - lead);
        score();
        #lead;
        rise();
        #(high_time - settle);
        if (extra_high > 0.0) hold_still(extra_high);
        sampled = applied;
        sample_ready = ready;
        clk = 1'b0;
    endtask

    task automatic cycles(int count);
        repeat (count) cycle();
    endtask

    // Stop the clock and check that nothing moves
    task automatic hold_still(real duration);
        logic run_before;
        logic ready_before;
        run_before = run;
        ready_before = ready;
        stopped = 1'b1;
        if (clk)
            $display("logic bench: clk stopped high for %0.0f ns, %0d edges after run", duration, since_run);
        else
            $display("logic bench: clk stopped low for %0.0f ns, %0d edges after run", duration, since_run);
        #duration;
        stopped = 1'b0;
        judge(clock_stop, run === run_before && ready === ready_before,
              $sformatf("run %b to %b, ready %b to %b while clk was stopped", run_before, run, ready_before, ready));
    endtask

    always @(run or ready) begin
        if (stopped) judge(clock_stop, 1'b0, $sformatf("run %b ready %b changed while clk was stopped", run, ready));
    end

    // Assert reset at a point within a cycle and check that run and ready drop at once
    task automatic assert_reset(real offset);
        #offset;
        rst_n = 1'b0;
        $display("logic bench: reset asserted at %0.3f ns with clk %b, run %b ready %b", $realtime, clk, run, ready);
        #0.01;
        judge(reset_drop, run === 1'b0 && ready === 1'b0,
              $sformatf("run %b ready %b 10 ps after reset, clk %b", run, ready, clk));
    endtask

    // Release reset in mid phase 2, far from any edge
    task automatic release_mid_phase();
        int first;
        first = edges + 1;
        fork
            begin
                #(low_time / 4.0);
                rst_n = 1'b1;
                $display("logic bench: reset released at %0.3f ns", $realtime);
            end
            cycle();
        join
        cycles(2);
        judge(release_edge, run_edge == first + 1,
              $sformatf("run rose at edge %0d, expected %0d", run_edge, first + 1));
    endtask

    // Release reset by offset ns before the next rising edge
    // Near the edge the first flop may or may not take the release, so run may rise one or two edges after it.
    task automatic release_near_edge(real offset);
        int nearest;
        nearest = edges + 1;
        fork
            begin
                #(low_time - offset);
                rst_n = 1'b1;
                if (offset < 0.0)
                    $display("logic bench: reset released %0.3f ns after edge %0d", -offset, nearest);
                else if (offset == 0.0)
                    $display("logic bench: reset released at edge %0d", nearest);
                else
                    $display("logic bench: reset released %0.3f ns before edge %0d", offset, nearest);
            end
            cycle();
        join
        cycles(3);
        judge(release_edge, run_edge == nearest + 1 || run_edge == nearest + 2,
              $sformatf("run rose at edge %0d, expected %0d or %0d", run_edge, nearest + 1, nearest + 2));
        $display("logic bench: run rose at edge %0d", run_edge);
    endtask

    // Run until ready and a few samples beyond
    task automatic run_to_ready(int beyond);
        cycles(ready_cycles + beyond);
    endtask

    initial begin
        // Assert reset at time zero
        // The step from x to 0 waits for #0, so the RTL flops have started and see a falling edge.
        #0 rst_n = 1'b0;
        $display("logic bench: reset asserted at time zero, trim %b", trim);

        // Release in mid phase 2 and count to ready
        $display("logic bench: start-up at 20 MS/s");
        cycles(3);
        release_mid_phase();
        run_to_ready(30);

        // Reset in mid phase 1 with ready high, then in mid phase 2 while counting
        $display("logic bench: reset in mid phase");
        fork
            assert_reset(low_time + high_time / 2.0);
            cycle();
        join
        cycles(2);
        release_mid_phase();
        cycles(10);
        fork
            assert_reset(low_time / 2.0 + 3.0);
            cycle();
        join
        cycles(2);
        release_mid_phase();
        run_to_ready(10);

        // Release just before, at and just after a rising edge
        foreach (release_offsets[index]) begin
            real offset;
            offset = release_offsets[index];
            fork
                assert_reset(low_time / 2.0);
                cycle();
            join
            cycles(2);
            release_near_edge(offset);
            run_to_ready(5);
        end

        // Stop the clock in either level while counting and after ready
        $display("logic bench: clock stops");
        fork
            assert_reset(low_time / 2.0);
            cycle();
        join
        cycles(2);
        release_mid_phase();
        cycles(8);
        cycle(0.0, stop_time);
        cycles(8);
        cycle(stop_time, 0.0);
        run_to_ready(5);
        cycle(0.0, stop_time);
        cycles(3);
        cycle(stop_time, 0.0);
        cycles(5);

        // Count at 25 MS/s with a 52% high phase
        $display("logic bench: 25 MS/s, phase 1 at 52%%");
        high_time = 20.8;
        low_time = 19.2;
        fork
            assert_reset(low_time / 2.0);
            cycle();
        join
        cycles(2);
        release_mid_phase();
        run_to_ready(20);

        // Report every check
        judge(output_valid, scored >= least_scored,
              $sformatf("%0d outputs scored, at least %0d expected", scored, least_scored));
        begin
            int total_failures;
            int total_checks;
            total_failures = 0;
            total_checks = 0;
            for (int index = 0; index < check_count; index++) begin
                check_type check;
                check = check_type'(index);
                $display("logic bench: %s: %0d failures in %0d checks", check.name(), failures[index], checks[index]);
                total_failures += failures[index];
                total_checks += checks[index];
            end
            $display("logic bench: %0d outputs scored, %0d rising edges", scored, edges);
            $display("summary: failures %0d checks %0d", total_failures, total_checks);
        end
        $finish;
    end

endmodule
