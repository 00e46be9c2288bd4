`timescale 1ns / 1ps

module channel_tb;

    localparam real PERIOD = 100.0;
    localparam int  CYCLES = 225;

    // a pin that moves within this many ns of a clock edge may be taken old or new
    localparam real APERTURE = 1.0;

    // nominal channel
    localparam real VREF = 0.45;
    localparam real UNIT = 0.25e-12;
    localparam real WINDOW = 20.0e-6;

    // a window one cycle short reads 0.5 % low, the smallest error to catch
    localparam real RELATIVE = 1.0e-3;
    localparam real FLOOR = 20.0e-6;

    logic       clk = 1'b0;
    logic       rst_n;
    logic [3:0] csel = 4'b0000;
    logic [1:0] gsel = 2'b00;
    logic       rst_i, rst_s, smp, gb, gc, valid;
    logic [3:0] cs;
    real        iph = 0.0;
    wire real   out;

    readout_ctrl dut (
        .clk, .rst_n, .csel, .gsel,
        .rst_i, .rst_s, .smp, .cs, .gb, .gc, .valid
    );

    // the nominal model is linear, so a coarse step changes no held output and
    // cuts the run tenfold
    channel_model #(.STEP_NS(100.0)) channel (
        .iph, .rst_i, .rst_s, .smp, .cs, .gb, .gc, .out
    );

    always #(PERIOD / 2) clk = ~clk;

    int failures = 0;
    int held_failures = 0;
    int reads = 0;
    int seed = 20261223;

    // frame position kept by the bench itself, from the release of rst_n
    bit      running = 1'b0;
    int      edges = 0;
    int      cycle = -1;
    int      frame = 0;
    realtime edge_time = 0.0;

    task automatic fail(input string what);
        failures++;
        $display("fail at %0.3f ns, frame %0d cycle %0d: %s", $realtime, frame, cycle, what);
    endtask

    `include "frame_table.svh"

    // setting words {gsel, csel}
    function automatic int units(input logic [5:0] word);
        return 1 + word[3:0];
    endfunction

    function automatic logic [1:0] stage_pins(input logic [5:0] word);
        return {word[5], word[5] | word[4]};
    endfunction

    function automatic int stage_gain(input logic [5:0] word);
        logic [1:0] pins;
        pins = stage_pins(word);
        return 1 + pins[0] + 2 * pins[1];
    endfunction

    function automatic real ratio(input logic [5:0] word);
        return real'(stage_gain(word)) / real'(units(word));
    endfunction

    function automatic real held_level(input logic [5:0] word, input real current);
        return VREF + ratio(word) * current * WINDOW / UNIT;
    endfunction

    function automatic string word_text(input logic [5:0] word);
        return $sformatf("code %0d gain %0dx", word[3:0], stage_gain(word));
    endfunction

    // sets of words as 64-bit maps
    function automatic string set_text(input logic [63:0] set);
        string text = "";
        for (int word = 0; word < 64; word++)
            if (set[word])
                text = {text, (text == "") ? "" : ", ", word_text(word[5:0])};
        return {"{", text, "}"};
    endfunction

    function automatic int members(input logic [63:0] set);
        int count = 0;
        for (int word = 0; word < 64; word++)
            count += set[word];
        return count;
    endfunction

    // words a flop may take from pins read before and after its aperture
    function automatic logic [63:0] sampled(input logic [5:0] first, input logic [5:0] last);
        logic [63:0] set = '0;
        for (int word = 0; word < 64; word++)
            if (((word[5:0] ^ last) & ~(first ^ last)) == 6'b0)
                set[word] = 1'b1;
        return set;
    endfunction

    function automatic logic [63:0] with_code(input logic [63:0] set, input logic [3:0] code);
        for (int word = 0; word < 64; word++)
            if (word[3:0] != code)
                set[word] = 1'b0;
        return set;
    endfunction

    function automatic logic [63:0] with_stage(input logic [63:0] set, input logic [1:0] pins);
        for (int word = 0; word < 64; word++)
            if (stage_pins(word[5:0]) != pins)
                set[word] = 1'b0;
        return set;
    endfunction

    // pins before and after every edge
    logic [5:0] pins_before;
    logic [5:0] early [0:CYCLES - 1];
    logic [5:0] late [0:CYCLES - 1];

    always @(negedge clk) begin
        #(PERIOD / 2 - APERTURE - 0.01);
        pins_before = {gsel, csel};
        #(2.0 * APERTURE + 0.02);
        if (running) begin
            early[cycle] = pins_before;
            late[cycle] = {gsel, csel};
        end
    end

    // setting the shadow may hold, the window's setting and photocurrent,
    // and those of the window held for the adc
    logic [63:0] shadow;
    logic [63:0] held;
    real         window_current;
    real         held_current;
    bit          window_known = 1'b0;
    bit          held_known = 1'b0;
    int          window_serial = 0;

    task automatic choose_current;
        real largest = 0.0;
        real target;
        for (int word = 0; word < 64; word++)
            if (shadow[word] && ratio(word[5:0]) > largest)
                largest = ratio(word[5:0]);
        window_serial++;
        target = (window_serial % 13 == 7) ? 0.0 : 0.05 + 0.70 * real'($unsigned($random(seed)) % 1000) / 1000.0;
        iph = target * UNIT / (largest * WINDOW);
        window_current = iph;
        window_known = 1'b1;
    endtask

    // shadow load: the pins taken at the edges that start cycles 223 and 224
    // reach the compare at cycle 1 through the two synchroniser flops
    int open_loads = 0;

    task automatic load_shadow;
        logic [63:0] first, second, next;
        first = sampled(early[223], late[223]);
        second = sampled(early[224], late[224]);
        next = first & second;
        if (!(first == second && members(first) == 1))
            next |= shadow;
        if (members(next) > 1)
            open_loads++;
        shadow = next;
    endtask

    logic [3:0] cs_last;
    logic [1:0] stage_last;
    realtime    read_time = -1.0;

    // frame clock, loads and the frame table
    always @(posedge clk) begin
        edge_time = $realtime;
        if (running) begin
            edges++;
            cycle = (edges == 1) ? 15 : (edges + 13) % CYCLES;
            if (cycle == 0)
                frame++;
        end

        #2;
        if (running) begin
            if (cycle == 0) begin
                held = shadow;
                held_current = window_current;
                held_known = window_known;
            end

            if (cycle == 1) begin
                load_shadow;
                if (with_code(shadow, cs) == '0) begin
                    fail($sformatf("cs %b loaded, requested %s", cs, set_text(shadow)));
                end else begin
                    shadow = with_code(shadow, cs);
                end
            end else if (cs !== cs_last) begin
                fail($sformatf("cs changed to %b away from cycle 1", cs));
            end

            if (cycle == 15) begin
                if (with_stage(shadow, {gc, gb}) == '0) begin
                    fail($sformatf("gb %b gc %b with cs %b, requested %s", gb, gc, cs, set_text(shadow)));
                end else begin
                    shadow = with_stage(shadow, {gc, gb});
                end
            end else if ({gc, gb} !== stage_last) begin
                fail($sformatf("gb gc changed to %b%b away from cycle 15", gb, gc));
            end

            if (cycle == 10)
                choose_current;
        end
        cs_last = cs;
        stage_last = {gc, gb};

        #3;
        if (running) begin
            check_frame_table(cycle, frame);
            if (frame >= 4 && cycle == 14 && read_time != edge_time)
                fail("valid did not fall at cycle 14");
        end else if (rst_n === 1'b0) begin
            if ({rst_i, rst_s, smp, valid, cs, gb, gc} !== 11'b111_0_0000_00)
                fail("outputs left their reset state while rst_n is low");
        end
    end

    // the adc takes the held output as valid falls; a fall forced by rst_n aborts the frame
    always @(negedge valid) begin
        real level;
        level = out;
        if (rst_n === 1'b1 && running) begin
            read_time = edge_time;
            reads++;
            read_held(level);
        end
    end

    // largest deviation of a matched read, as a share of its signal
    real largest_error = 0.0;

    task automatic read_held(input real level);
        bit matched = 1'b0;
        real nearest = -1.0;
        string expected = "";
        if (!held_known) begin
            fail("valid frame whose window the bench did not set");
            return;
        end
        for (int word = 0; word < 64; word++) begin
            if (held[word]) begin
                real target, error;
                target = held_level(word[5:0], held_current);
                error = (level > target) ? level - target : target - level;
                if (error <= RELATIVE * (target - VREF) + FLOOR) begin
                    matched = 1'b1;
                    if (target > VREF && (nearest < 0.0 || error / (target - VREF) < nearest))
                        nearest = error / (target - VREF);
                end
                expected = {expected, (expected == "") ? "" : " or ", $sformatf("%.6f V (%s)", target, word_text(word[5:0]))};
            end
        end
        if (nearest > largest_error)
            largest_error = nearest;
        if (!matched) begin
            held_failures++;
            fail($sformatf("held output %.6f V at %.4g A, expected %s", level, held_current, expected));
        end
    endtask

    // cycle positions where the pins moved, on an edge or between edges
    bit moved_on_edge [0:CYCLES - 1];
    bit moved_between [0:CYCLES - 1];

    always @(csel or gsel) begin
        if (running) begin
            if ($realtime - edge_time <= APERTURE)
                moved_on_edge[cycle] = 1'b1;
            else if ($realtime - edge_time >= PERIOD - APERTURE)
                moved_on_edge[(cycle + 1) % CYCLES] = 1'b1;
            else
                moved_between[cycle] = 1'b1;
        end
    end

    // pin stimulus
    logic [5:0] request = 6'b00_0000;

    // a new word whose code and gain both differ from the old, with
    // every mix of the two at a distinct G / N
    function automatic logic [5:0] next_word(input logic [5:0] old);
        logic [5:0] word;
        real mixes [0:3];
        bit  distinct;
        do begin
            word = $random(seed);
            mixes[0] = ratio(old);
            mixes[1] = ratio(word);
            mixes[2] = ratio({old[5:4], word[3:0]});
            mixes[3] = ratio({word[5:4], old[3:0]});
            distinct = 1'b1;
            for (int i = 0; i < 4; i++)
                for (int j = i + 1; j < 4; j++)
                    if (mixes[i] > 0.98 * mixes[j] && mixes[i] < 1.02 * mixes[j])
                        distinct = 1'b0;
        end while (!distinct);
        return word;
    endfunction

    task automatic wait_cycle(input int position);
        bit found = 1'b0;
        while (!found) begin
            @(posedge clk);
            #0.1;
            found = running && cycle == position;
        end
    endtask

    task automatic drive(input logic [5:0] word, input real spread);
        logic [5:0] pins;
        if (spread == 0.0) begin
            {gsel, csel} = word;
        end else begin
            for (int bit_index = 0; bit_index < 6; bit_index++) begin
                pins = {gsel, csel};
                pins[bit_index] = word[bit_index];
                {gsel, csel} = pins;
                if (bit_index < 5)
                    #(spread / 5.0);
            end
        end
        request = word;
    endtask

    // pins move at offset ns from the edge that starts the cycle, over spread ns
    task automatic change_at(input int position, input real offset, input real spread, input logic [5:0] word);
        wait_cycle((position + CYCLES - 1) % CYCLES);
        #(PERIOD - 0.1 + offset - spread / 2.0);
        drive(word, spread);
        #2;
    endtask

    task automatic assert_reset(input int position, input real offset);
        wait_cycle((position + CYCLES - 1) % CYCLES);
        #(PERIOD - 0.1 + offset);
        rst_n = 1'b0;
        running = 1'b0;
        cycle = -1;
        held_known = 1'b0;
        window_known = 1'b0;
        #0.5;
        if ({rst_i, rst_s, smp, valid, cs, gb, gc} !== 11'b111_0_0000_00)
            fail("reset state not taken at once");
    endtask

    // release away from an edge, so the bench counts edges as the synchroniser does
    task automatic lift_reset(input real after_edge);
        @(posedge clk);
        #(after_edge);
        rst_n = 1'b1;
        running = 1'b1;
        edges = 0;
        cycle = 15;
        frame = 0;
        shadow = 64'd1;
        choose_current;
    endtask

    int  latching [0:6] = '{223, 224, 0, 1, 14, 15, 16};
    real near [0:5] = '{-0.6, -0.25, -0.05, 0.05, 0.25, 0.6};
    int  reset_at [0:14] = '{0, 1, 3, 4, 8, 13, 14, 15, 17, 18, 24, 25, 120, 223, 224};
    real reset_offset [0:4] = '{0.0, 0.3, -0.3, 50.0, 0.05};

    initial begin
        rst_n = 1'b0;
        #0.5;
        if ({rst_i, rst_s, smp, valid, cs, gb, gc} !== 11'b111_0_0000_00)
            fail("reset state not taken at power-up");
        #1000;
        lift_reset(30.0);

        // every cycle position, on the edge and between edges
        for (int position = 0; position < CYCLES; position++)
            change_at(position, 0.0, 0.0, next_word(request));
        for (int position = 0; position < CYCLES; position++)
            change_at(position, 37.0, 0.0, next_word(request));

        // the sampling and latching edges, closely either side and with skewed bits
        foreach (latching[i]) begin
            foreach (near[j])
                change_at(latching[i], near[j], 0.0, next_word(request));
            change_at(latching[i], 0.0, 0.8, next_word(request));
        end

        // words that never hold for two cycles are never taken
        for (int pass = 0; pass < 2; pass++) begin
            logic [5:0] first, second;
            first = next_word(request);
            second = next_word(first);
            change_at(218, pass ? 20.0 : 50.0, 0.0, first);
            repeat (10) begin
                #(PERIOD) drive(second, 0.0);
                #(PERIOD) drive(first, 0.0);
            end
            change_at(100, 0.0, 0.0, next_word(request));
        end

        // rst_n low at many positions, pins moving while it is held
        foreach (reset_at[i]) begin
            assert_reset(reset_at[i], reset_offset[i % 5]);
            #(200.0 + 37.0 * i);
            drive(next_word(request), 0.0);
            #(300.0);
            lift_reset(20.0 + 3.0 * i);
            while (frame < 6)
                change_at(($unsigned($random(seed)) % CYCLES), 0.0, 0.0, next_word(request));
        end

        // last reads
        wait (frame >= 7 && cycle == 20);
        for (int position = 0; position < CYCLES; position++)
            if (!moved_on_edge[position] || !moved_between[position])
                fail($sformatf("pins never changed at cycle %0d", position));
        if (reads < 500)
            fail($sformatf("only %0d held outputs read", reads));
        $display("%0d held outputs read, %0d off their setting, largest error %.2g %% of the signal", reads, held_failures, 100.0 * largest_error);
        $display("%0d loads where the pins allowed more than one word", open_loads);
        $display("failures = %0d", failures);
        $finish;
    end

    // a run that hangs is a failure, not a pass
    initial begin
        #40ms;
        $display("time-out");
        $display("failures = %0d", failures + 1);
        $finish;
    end

endmodule
