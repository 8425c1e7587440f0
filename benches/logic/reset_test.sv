// seq reset test

`timescale 1ns / 1ps

module reset_test;

    localparam real half = 25.0;
    localparam int  cycles = 40;
    localparam int  shown = 5;

    logic       clk_running = 1'b0;
    logic       clk_low = 1'b0;
    logic       clk_high = 1'b1;
    logic [2:0] rst_n;
    logic [2:0] run;
    logic [2:0] ready;
    logic       checking = 1'b0;
    int         unknown [3];
    int         samples [3];
    string      names [3] = '{"clock running", "clock stopped low", "clock stopped high"};

    seq running (.clk(clk_running), .rst_n(rst_n[0]), .run(run[0]), .ready(ready[0]));
    seq stopped_low (.clk(clk_low), .rst_n(rst_n[1]), .run(run[1]), .ready(ready[1]));
    seq stopped_high (.clk(clk_high), .rst_n(rst_n[2]), .run(run[2]), .ready(ready[2]));

    // Count unknown outputs of one sequencer and print the first few
    function automatic void sample(int index);
        samples[index] += 2;
        if ($isunknown(run[index])) begin
            unknown[index]++;
            if (unknown[index] <= shown)
                $display("reset test: %s: run is %b at %0.3f ns", names[index], run[index], $realtime);
        end
        if ($isunknown(ready[index])) begin
            unknown[index]++;
            if (unknown[index] <= shown)
                $display("reset test: %s: ready is %b at %0.3f ns", names[index], ready[index], $realtime);
        end
    endfunction

    // Sample every nanosecond and on every output change
    initial begin
        #1;
        checking = 1'b1;
        forever begin
            for (int index = 0; index < 3; index++) sample(index);
            #1;
        end
    end

    always @(run[0] or ready[0]) if (checking) sample(0);
    always @(run[1] or ready[1]) if (checking) sample(1);
    always @(run[2] or ready[2]) if (checking) sample(2);

    // Run the free clock from time zero
    initial begin
        forever begin
            #half clk_running = ~clk_running;
        end
    end

    initial begin
        int total_unknown;
        int total_samples;

        // Assert reset at time zero
        // The step from x to 0 waits for #0, so the RTL flops have started and see a falling edge.
        // A declaration initialiser gives them no edge and leaves them unknown with the clock stopped.
        #0 rst_n = '0;
        $display("reset test: rst_n asserted from time zero");

        // Hold reset over three cycles
        #(6 * half);
        for (int index = 0; index < 3; index++)
            $display("reset test: %s: run %b ready %b in reset", names[index], run[index], ready[index]);

        // Release the running one after a rising edge, the stopped ones with no clock
        @(posedge clk_running);
        #2;
        rst_n = '1;
        $display("reset test: rst_n released at %0.3f ns", $realtime);
        #(4 * half);

        // Start the stopped clocks
        $display("reset test: stopped clocks start at %0.3f ns", $realtime);
        fork
            repeat (2 * cycles) #half clk_low = ~clk_low;
            repeat (2 * cycles) #half clk_high = ~clk_high;
        join
        #half;

        // Report the counts
        total_unknown = 0;
        total_samples = 0;
        for (int index = 0; index < 3; index++) begin
            $display("reset test: %s: %0d unknown of %0d output samples, run %b ready %b at the end",
                     names[index], unknown[index], samples[index], run[index], ready[index]);
            total_unknown += unknown[index];
            total_samples += samples[index];
        end
        $display("summary: unknown_outputs %0d samples %0d", total_unknown, total_samples);
        $finish;
    end

endmodule
