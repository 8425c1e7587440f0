// shelgain real-number model

module shelgain_core (
    input  logic       clk,
    input  logic       run,
    input  logic [4:0] trim,
    input  real        inp,
    input  real        inn,
    output real        outp,
    output real        outn
);

    timeunit 1ns;
    timeprecision 1ps;

    localparam int  names = 14;
    localparam int  depth = 65536;
    localparam real update_step = 0.1;

    // Parameters from the file, times in ns and capacitors in fF
    real vdda_v;
    real ota_gain_db;
    real feedback_factor;
    real input_offset_v;
    real settling_tau_ns;
    real sampling_delay_ns;
    real phase2_delay_ns;
    real sampling_cap_ff;
    real feedback_cap_ff;
    real trim_unit_ff;
    real trim_bridge_ff;
    real trim_node_ff;
    real cmfb_sense_ff;
    real cmfb_refresh_ff;

    // Input history for the sampling delay
    real history_time [depth];
    real history_value [depth];
    int  history_last = -1;
    int  history_count = 0;

    // State of the current cycle
    logic loaded = 1'b0;
    logic amplifying = 1'b0;
    real  held = 0.0;
    real  target = 0.0;
    real  phase2_start = 0.0;
    real  common = 0.0;
    real  difference = 0.0;

    initial begin
        outp = 0.0;
        outn = 0.0;
    end

    // Accept a plain decimal number with an optional exponent
    function automatic logic is_number(input string text);
        int index = 0;
        int digits = 0;
        int exponent_digits = 0;
        if (index < text.len() && (text[index] == "+" || text[index] == "-")) index++;
        while (index < text.len() && text[index] >= "0" && text[index] <= "9") begin
            index++;
            digits++;
        end
        if (index < text.len() && text[index] == ".") begin
            index++;
            while (index < text.len() && text[index] >= "0" && text[index] <= "9") begin
                index++;
                digits++;
            end
        end
        if (digits == 0) return 1'b0;
        if (index < text.len() && (text[index] == "e" || text[index] == "E")) begin
            index++;
            if (index < text.len() && (text[index] == "+" || text[index] == "-")) index++;
            while (index < text.len() && text[index] >= "0" && text[index] <= "9") begin
                index++;
                exponent_digits++;
            end
            if (exponent_digits == 0) return 1'b0;
        end
        return index == text.len();
    endfunction

    // Parameter names in file order
    function automatic string name_of(input int position);
        case (position)
            0:  return "vdda_v";
            1:  return "ota_gain_db";
            2:  return "feedback_factor";
            3:  return "input_offset_v";
            4:  return "settling_tau_ns";
            5:  return "sampling_delay_ns";
            6:  return "phase2_delay_ns";
            7:  return "sampling_cap_ff";
            8:  return "feedback_cap_ff";
            9:  return "trim_unit_ff";
            10: return "trim_bridge_ff";
            11: return "trim_node_ff";
            12: return "cmfb_sense_ff";
            13: return "cmfb_refresh_ff";
            default: return "";
        endcase
    endfunction

    // Read one name and value a line
    task read_parameters();
        string path;
        string line;
        string name;
        string value_text;
        string extra;
        int    handle;
        int    count;
        int    words;
        int    position;
        bit    seen [names];
        real   values [names];

        foreach (seen[index]) seen[index] = 1'b0;
        count = 0;
        if (!$value$plusargs("shelgain_params=%s", path))
            $fatal(1, "shelgain model: no +shelgain_params=FILE given");
        handle = $fopen(path, "r");
        if (handle == 0)
            $fatal(1, "shelgain model: cannot open the parameter file %s", path);

        while ($fgets(line, handle) != 0) begin
            count++;

            // Drop a comment and split the rest
            for (int index = 0; index < line.len(); index++)
                if (line[index] == "#") begin
                    if (index == 0) line = "";
                    else line = line.substr(0, index - 1);
                    break;
                end
            words = 0;
            if (line.len() > 0) words = $sscanf(line, "%s %s %s", name, value_text, extra);
            if (words <= 0) continue;

            // Check the name and value
            if (words != 2)
                $fatal(1, "shelgain model: %s line %0d has %0d words, not a name and a value", path, count, words);
            position = -1;
            for (int index = 0; index < names; index++)
                if (name == name_of(index)) position = index;
            if (position < 0)
                $fatal(1, "shelgain model: %s line %0d names an unknown parameter %s", path, count, name);
            if (seen[position])
                $fatal(1, "shelgain model: %s line %0d repeats %s", path, count, name);
            if (!is_number(value_text))
                $fatal(1, "shelgain model: %s line %0d gives %s the garbled value %s", path, count, name, value_text);
            seen[position] = 1'b1;
            values[position] = value_text.atoreal();
        end
        $fclose(handle);

        for (int index = 0; index < names; index++)
            if (!seen[index])
                $fatal(1, "shelgain model: %s gives no %s", path, name_of(index));
        vdda_v            = values[0];
        ota_gain_db       = values[1];
        feedback_factor   = values[2];
        input_offset_v    = values[3];
        settling_tau_ns   = values[4];
        sampling_delay_ns = values[5];
        phase2_delay_ns   = values[6];
        sampling_cap_ff   = values[7];
        feedback_cap_ff   = values[8];
        trim_unit_ff      = values[9];
        trim_bridge_ff    = values[10];
        trim_node_ff      = values[11];
        cmfb_sense_ff     = values[12];
        cmfb_refresh_ff   = values[13];

        // Refuse values that no stage can have
        if (vdda_v <= 0.0 || ota_gain_db <= 0.0 || feedback_factor <= 0.0 || feedback_factor >= 1.0
                || settling_tau_ns <= 0.0 || sampling_delay_ns < 0.0 || phase2_delay_ns < 0.0
                || sampling_cap_ff <= 0.0 || feedback_cap_ff <= 0.0 || trim_unit_ff <= 0.0
                || trim_bridge_ff <= 0.0 || trim_node_ff < 0.0 || cmfb_sense_ff <= 0.0 || cmfb_refresh_ff <= 0.0)
            $fatal(1, "shelgain model: %s holds a value out of its physical range", path);
    endtask

    initial begin
        read_parameters();
        loaded = 1'b1;
        remember();
    end

    // Keep the input history
    function automatic void remember();
        history_last = (history_last + 1) % depth;
        history_time[history_last] = $realtime;
        history_value[history_last] = inp - inn;
        if (history_count < depth) history_count++;
    endfunction

    always @(inp or inn) remember();

    // Input as it was at an earlier time
    // Before the first change the input had its first value, but a full history
    // that does not reach back far enough would give a wrong one.
    function automatic real input_at(input real moment);
        int index = history_last;
        for (int count = 0; count < history_count; count++) begin
            if (history_time[index] <= moment) return history_value[index];
            index = (index + depth - 1) % depth;
        end
        if (history_count == depth)
            $fatal(1, "shelgain model: the input changed over %0d times within the sampling delay", depth);
        return history_value[(index + 1) % depth];
    endfunction

    // Feedback capacitance with the trim array
    // A bit at 1 puts its units on its own side's output and adds to C_F; at 0 it subtracts.
    function automatic real feedback_cap(input logic [4:0] code);
        real node = trim_bridge_ff + trim_node_ff + 31.0 * trim_unit_ff;
        real weight = 0.0;
        for (int bit_index = 0; bit_index < 5; bit_index++)
            weight += (code[bit_index] ? 1.0 : -1.0) * (1 << bit_index);
        return feedback_cap_ff + trim_bridge_ff * trim_unit_ff * weight / node;
    endfunction

    // Settled output of phase 2
    function automatic real settled(input real sample, input logic [4:0] code);
        real loop_gain = 10.0 ** (ota_gain_db / 20.0) * feedback_factor;
        real ratio = sampling_cap_ff / feedback_cap(code);
        return (ratio * sample + input_offset_v / feedback_factor) / (1.0 + 1.0 / loop_gain);
    endfunction

    // Drive the outputs
    function automatic void update();
        real elapsed = $realtime - phase2_start;
        if (amplifying && elapsed > 0.0)
            difference = target * (1.0 - $exp(-elapsed / settling_tau_ns));
        else
            difference = 0.0;
        outp = common + difference / 2.0;
        outn = common - difference / 2.0;
    endfunction

    always #(update_step) if (loaded) update();

    // Start phase 2 on the clk fall
    always @(negedge clk) begin
        if (run === 1'b1 && loaded) begin
            held = input_at($realtime - sampling_delay_ns);
            if ($isunknown(trim)) begin
                $error("shelgain model: unknown trim code %b at %0.3f ns, so the output is NaN", trim, $realtime);
                target = 0.0 / 0.0;
            end else begin
                target = settled(held, trim);
            end
            phase2_start = $realtime + phase2_delay_ns;
            amplifying = 1'b1;
            update();
        end
    end

    // Reset the output in phase 1 and step the common mode
    // Each cycle the refresh capacitor takes C_R/(C_sense + C_R) of the common-mode error away.
    always @(posedge clk) begin
        amplifying = 1'b0;
        if (run === 1'b1 && loaded)
            common = vdda_v / 2.0 + (common - vdda_v / 2.0) * cmfb_sense_ff / (cmfb_sense_ff + cmfb_refresh_ff);
        if (loaded) update();
    end

    // Hold phase 1 with the outputs at the rail while run is low
    always @(run) begin
        if (run !== 1'b1) begin
            amplifying = 1'b0;
            common = 0.0;
            if (loaded) update();
        end
    end

endmodule


module shelgain (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [4:0] trim,
    input  real        inp,
    input  real        inn,
    output real        outp,
    output real        outn,
    output logic       ready
);

    timeunit 1ns;
    timeprecision 1ps;

    logic run;

    seq sequencer (
        .clk   (clk),
        .rst_n (rst_n),
        .run   (run),
        .ready (ready)
    );

    shelgain_core core (
        .clk  (clk),
        .run  (run),
        .trim (trim),
        .inp  (inp),
        .inn  (inn),
        .outp (outp),
        .outn (outn)
    );

endmodule
