// Stimulus replay around the model

module replay;

    timeunit 1ns;
    timeprecision 1ps;

    logic       clk = 1'b0;
    logic       run = 1'b0;
    logic [4:0] trim = 5'b10000;
    real        inp = 0.0;
    real        inn = 0.0;
    real        outp;
    real        outn;

    shelgain_core dut (
        .clk  (clk),
        .run  (run),
        .trim (trim),
        .inp  (inp),
        .inn  (inn),
        .outp (outp),
        .outn (outn)
    );

    // Stimulus, times in ns
    real period;
    real run_time;
    real step;
    int  cycles = -1;
    int  first = -1;
    real input_time [$];
    real input_value [$];
    real code_time [$];
    int  code_value [$];

    task read_stimulus();
        string path;
        string line;
        string key;
        real   time_s;
        real   value;
        int    handle;
        int    count;
        int    words;

        period = -1.0;
        run_time = -1.0;
        step = -1.0;
        count = 0;
        if (!$value$plusargs("stimulus=%s", path))
            $fatal(1, "replay: no +stimulus=FILE given");
        handle = $fopen(path, "r");
        if (handle == 0)
            $fatal(1, "replay: cannot open the stimulus %s", path);
        while ($fgets(line, handle) != 0) begin
            count++;
            if (line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
            words = $sscanf(line, "%s %f %f", key, time_s, value);
            if (key == "period" && words == 2) period = 1e9 * time_s;
            else if (key == "run" && words == 2) run_time = 1e9 * time_s;
            else if (key == "step" && words == 2) step = 1e9 * time_s;
            else if (key == "cycles" && words == 2) cycles = $rtoi(time_s);
            else if (key == "first" && words == 2) first = $rtoi(time_s);
            else if (key == "input" && words == 3) begin
                input_time.push_back(1e9 * time_s);
                input_value.push_back(value);
            end else if (key == "code" && words == 3) begin
                code_time.push_back(1e9 * time_s);
                code_value.push_back($rtoi(value));
            end else
                $fatal(1, "replay: %s line %0d is not understood: %s", path, count, line);
        end
        $fclose(handle);
        if (period <= 0.0 || run_time < 0.0 || step <= 0.0 || cycles < 1 || first < 1 || first > cycles
                || input_time.size() < 2 || code_time.size() < 1)
            $fatal(1, "replay: %s lacks a setting, an input or a code", path);
    endtask

    initial begin
        read_stimulus();
        fork
            drive_clock();
            drive_run();
            drive_input();
            drive_code();
        join_none
        take_samples();
        $finish;
    end

    // Rise at each cycle start, fall at its middle
    task drive_clock();
        for (int cycle = 0; cycle < cycles; cycle++) begin
            #(cycle * period - $realtime) clk = 1'b1;
            #(cycle * period + period / 2.0 - $realtime) clk = 1'b0;
        end
    endtask

    task drive_run();
        #(run_time) run = 1'b1;
    endtask

    // Hold flat segments, step sloped ones at their midpoints
    task drive_input();
        real start;
        real span;
        int  parts;
        for (int index = 0; index + 1 < input_time.size(); index++) begin
            start = input_time[index];
            span = input_time[index + 1] - start;
            parts = 1;
            if (input_value[index + 1] != input_value[index])
                parts = $rtoi($ceil(span / step - 1e-9));
            for (int part = 0; part < parts; part++) begin
                #(start + part * span / parts - $realtime);
                inp = (input_value[index] + (input_value[index + 1] - input_value[index]) * (part + 0.5) / parts) / 2.0;
                inn = -inp;
            end
        end
    endtask

    task drive_code();
        foreach (code_time[index]) begin
            #(code_time[index] - $realtime);
            trim = code_value[index];
        end
    endtask

    // Read 1 ns before each clk rise, just after the model's update at that time
    task take_samples();
        string path;
        int    handle;
        real   moment;
        if (!$value$plusargs("samples=%s", path))
            $fatal(1, "replay: no +samples=FILE given");
        handle = $fopen(path, "w");
        if (handle == 0)
            $fatal(1, "replay: cannot write the samples %s", path);
        for (int cycle = first; cycle <= cycles; cycle++) begin
            moment = cycle * period - 1.0;
            #(moment + 0.001 - $realtime);
            $fdisplay(handle, "%.12e %.12e", 1e-9 * moment, outp - outn);
        end
        $fclose(handle);
    endtask

endmodule
