`timescale 1ns / 1ps

module channel_model (
    input  real        iph,     // photocurrent leaving IN, A
    input  logic       rst_i,
    input  logic       rst_s,
    input  logic       smp,     // 1 = tracking (switch closed), falls at cycle 0 to hold
    input  logic [3:0] cs,
    input  logic       gb,
    input  logic       gc,
    output real        out      // driver output, V
);

    parameter real STEP_NS = 5.0;
    localparam int LEVELS = 5;

    // parameters, read from the file at time 0
    real vref, vrefs;
    real cap_code [16];
    real in_cap, ctia_leak, ctia_offset, ctia_reset_step, ctia_min, ctia_max;
    real ctia_lag [16];
    real ctia_level [LEVELS];
    real ctia_gain [LEVELS];
    real stage_gain_1, stage_gain_2, stage_gain_4, stage_lag_1, stage_lag_2, stage_lag_4, stage_offset;
    real clamp_pedestal, sample_pedestal_1, sample_pedestal_2, sample_pedestal_4;
    real stage_min, stage_max;
    real driver_gain, driver_offset, driver_pedestal, driver_min, driver_max;

    bit ready = 1'b0;
    string names [$];
    real values [$];
    bit used [$];

    function automatic real lookup(input string name);
        for (int index = 0; index < names.size(); index++) begin
            if (names[index] == name) begin
                used[index] = 1'b1;
                return values[index];
            end
        end
        $fatal(1, "channel_model: parameter %0s is missing from the parameter file", name);
        return 0.0;
    endfunction

    task automatic read_parameters(input string path);
        int handle, count, number, hash;
        string line, name, value_text, extra;
        real value;
        handle = $fopen(path, "r");
        if (handle == 0) $fatal(1, "channel_model: cannot open parameter file %0s", path);
        number = 0;
        while (!$feof(handle)) begin
            line = "";
            if ($fgets(line, handle) == 0) break;
            number++;
            hash = -1;
            for (int index = 0; index < line.len(); index++) begin
                if (line[index] == "#") begin
                    hash = index;
                    break;
                end
            end
            if (hash == 0) line = "";
            else if (hash > 0) line = line.substr(0, hash - 1);
            name = "";
            value_text = "";
            extra = "";
            count = $sscanf(line, "%s %s %s", name, value_text, extra);
            if (count <= 0 || name == "") continue;
            if (count != 2 || !is_number(value_text))
                $fatal(1, "channel_model: %0s line %0d is not 'name value': %0s", path, number, line);
            value = value_text.atoreal();
            foreach (names[index])
                if (names[index] == name)
                    $fatal(1, "channel_model: %0s line %0d repeats %0s", path, number, name);
            names.push_back(name);
            values.push_back(value);
            used.push_back(1'b0);
        end
        $fclose(handle);
    endtask

    // a decimal number with an optional exponent, nothing else
    function automatic bit is_number(input string text);
        int index, digits, exponent_digits;
        byte c;
        index = 0;
        digits = 0;
        exponent_digits = 0;
        if (text.len() == 0) return 1'b0;
        c = text[0];
        if (c == "+" || c == "-") index++;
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

    initial begin
        string path;
        if (!$value$plusargs("params=%s", path)) path = "model/nominal.params";
        read_parameters(path);
        vref = lookup("vref");
        vrefs = lookup("vrefs");
        for (int code = 0; code < 16; code++) cap_code[code] = lookup($sformatf("cap_code_%0d", code));
        for (int code = 0; code < 16; code++) ctia_lag[code] = lookup($sformatf("ctia_lag_%0d", code));
        in_cap = lookup("in_cap");
        for (int level = 0; level < LEVELS; level++) begin
            ctia_level[level] = lookup($sformatf("ctia_level_%0d", level));
            ctia_gain[level] = lookup($sformatf("ctia_gain_%0d", level));
        end
        ctia_leak = lookup("ctia_leak");
        ctia_offset = lookup("ctia_offset");
        ctia_reset_step = lookup("ctia_reset_step");
        ctia_min = lookup("ctia_min");
        ctia_max = lookup("ctia_max");
        stage_gain_1 = lookup("stage_gain_1");
        stage_gain_2 = lookup("stage_gain_2");
        stage_gain_4 = lookup("stage_gain_4");
        stage_lag_1 = lookup("stage_lag_1");
        stage_lag_2 = lookup("stage_lag_2");
        stage_lag_4 = lookup("stage_lag_4");
        stage_offset = lookup("stage_offset");
        clamp_pedestal = lookup("clamp_pedestal");
        sample_pedestal_1 = lookup("sample_pedestal_1");
        sample_pedestal_2 = lookup("sample_pedestal_2");
        sample_pedestal_4 = lookup("sample_pedestal_4");
        stage_min = lookup("stage_min");
        stage_max = lookup("stage_max");
        driver_gain = lookup("driver_gain");
        driver_offset = lookup("driver_offset");
        driver_pedestal = lookup("driver_pedestal");
        driver_min = lookup("driver_min");
        driver_max = lookup("driver_max");
        foreach (names[index])
            if (!used[index]) $fatal(1, "channel_model: unknown parameter %0s in %0s", names[index], path);
        for (int level = 0; level < LEVELS; level++) begin
            if (ctia_gain[level] <= 0.0) $fatal(1, "channel_model: ctia_gain_%0d is not positive", level);
            if (level > 0 && ctia_level[level] <= ctia_level[level - 1])
                $fatal(1, "channel_model: ctia levels do not rise at ctia_level_%0d", level);
        end
        for (int code = 0; code < 16; code++) begin
            if (cap_code[code] <= 0.0) $fatal(1, "channel_model: cap_code_%0d is not positive", code);
            if (ctia_lag[code] < 0.0) $fatal(1, "channel_model: ctia_lag_%0d is negative", code);
        end
        if (stage_lag_1 < 0.0 || stage_lag_2 < 0.0 || stage_lag_4 < 0.0)
            $fatal(1, "channel_model: a lag is negative");
        ready = 1'b1;
    end

    function automatic real clip(input real value, input real low, input real high);
        return value < low ? low : (value > high ? high : value);
    endfunction

    // first-order lag over dt of an output at now, its input moving in a
    // straight line from from to to; exact for a ramp, so the step size does
    // not show up as extra lag
    function automatic real settle(input real now, input real from, input real to, input real dt, input real tau);
        real decay;
        if (tau <= 0.0) return to;
        decay = $exp(-dt / tau);
        return to + (now - from) * decay - (to - from) * tau / dt * (1.0 - decay);
    endfunction

    // inverse open-loop gain at a ctia output level, linear between the fitted levels
    function automatic real inverse_gain(input real level);
        real share;
        if (level <= ctia_level[0]) return 1.0 / ctia_gain[0];
        for (int index = 1; index < LEVELS; index++) begin
            if (level <= ctia_level[index]) begin
                share = (level - ctia_level[index - 1]) / (ctia_level[index] - ctia_level[index - 1]);
                return (1.0 - share) / ctia_gain[index - 1] + share / ctia_gain[index];
            end
        end
        return 1.0 / ctia_gain[LEVELS - 1];
    endfunction

    function automatic real stage_gain(input logic b, input logic c);
        return stage_gain_1 + b * (stage_gain_2 - stage_gain_1) + c * (stage_gain_4 - stage_gain_2);
    endfunction

    function automatic real sample_pedestal(input logic b, input logic c);
        return sample_pedestal_1 + b * (sample_pedestal_2 - sample_pedestal_1) + c * (sample_pedestal_4 - sample_pedestal_2);
    endfunction

    function automatic real stage_lag(input logic b, input logic c);
        return stage_lag_1 + b * (stage_lag_2 - stage_lag_1) + c * (stage_lag_4 - stage_lag_2);
    endfunction

    // state
    realtime last;
    logic was_rst_i, was_rst_s, was_smp;
    logic [3:0] was_cs;
    logic was_gb, was_gc;
    real was_iph;
    real charge_level;     // ctia output with its loop settled, V
    real ctia_out;         // ctia output after its lag, V
    real ctia_clamp;       // ctia output at the clamp, V
    real stage_base;       // gain stage output at the clamp, V
    real stage_out;
    real stage_target;     // input of the gain stage's lag, V
    real driver_base;      // gain stage output the driver took as its zero, V

    // advance the state to now under the pins of the interval just ended
    task automatic advance;
        real dt, capacitance, target, rate, previous;
        int steps;
        dt = ($realtime - last) * 1e-9;
        last = $realtime;
        if (dt <= 0.0) return;

        // ctia
        if (was_rst_i) begin
            charge_level = vref + ctia_offset;
            ctia_out = charge_level;
        end else begin
            // the loop gain varies with level, so long intervals are cut into steps
            steps = $rtoi($ceil(dt / (STEP_NS * 1e-9)));
            if (steps < 1) steps = 1;
            if ($isunknown(was_cs)) $fatal(1, "channel_model: cs is unknown while the ctia integrates");
            capacitance = cap_code[was_cs];
            for (int step = 0; step < steps; step++) begin
                rate = (was_iph + ctia_leak) / (capacitance + (capacitance + in_cap) * inverse_gain(charge_level - vref));
                previous = charge_level;
                charge_level = clip(charge_level + rate * dt / steps, ctia_min, ctia_max);
                ctia_out = settle(ctia_out, previous, charge_level, dt / steps, ctia_lag[was_cs]);
            end
        end

        // gain stage
        if (was_rst_s) begin
            stage_out = vrefs + stage_offset;
            stage_target = stage_out;
        end else if (was_smp) begin
            target = stage_base - stage_gain(was_gb, was_gc) * (ctia_out - ctia_clamp);
            stage_out = clip(settle(stage_out, stage_target, target, dt, stage_lag(was_gb, was_gc)), stage_min, stage_max);
            stage_target = target;
        end
    endtask

    task automatic update;
        if (!ready) return;
        advance();

        // edges
        if (was_rst_i && !rst_i) begin
            // the release step settles through the loop, as the ramp does
            charge_level = vref + ctia_offset + ctia_reset_step;
        end
        if (was_rst_s && !rst_s) begin
            ctia_clamp = ctia_out;
            driver_base = stage_out;
            stage_out = clip(vrefs + stage_offset + clamp_pedestal, stage_min, stage_max);
            stage_base = stage_out;
            stage_target = stage_out;
        end
        if (was_smp && !smp && !rst_s) stage_out = clip(stage_out + sample_pedestal(gb, gc), stage_min, stage_max);
        if (rst_s) driver_base = vrefs + stage_offset;

        was_rst_i = rst_i;
        was_rst_s = rst_s;
        was_smp = smp;
        was_cs = cs;
        was_gb = gb;
        was_gc = gc;
        was_iph = iph;

        // driver
        if (rst_s) out = clip(vref + driver_offset, driver_min, driver_max);
        else out = clip(vref + driver_offset + driver_pedestal + driver_gain * (driver_base - stage_out), driver_min, driver_max);
    endtask

    initial begin
        wait (ready);
        last = $realtime;
        was_rst_i = 1'b1;
        was_rst_s = 1'b1;
        was_smp = 1'b1;
        was_cs = cs;
        was_gb = gb;
        was_gc = gc;
        was_iph = iph;
        charge_level = vref + ctia_offset;
        ctia_out = charge_level;
        ctia_clamp = ctia_out;
        stage_out = vrefs + stage_offset;
        stage_base = stage_out;
        stage_target = stage_out;
        driver_base = stage_out;
        update();
        forever #(STEP_NS) update();
    end

    always @(iph or rst_i or rst_s or smp or cs or gb or gc) update();

endmodule
