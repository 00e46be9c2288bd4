`timescale 1ns / 1ps

module readout_ctrl_tb;

    logic       clk = 1'b0;
    logic       rst_n;
    logic [3:0] csel = 4'b0000;
    logic [1:0] gsel = 2'b00;
    logic       rst_i, rst_s, smp, gb, gc, valid;
    logic [3:0] cs;

    readout_ctrl dut (.*);

    always #50 clk = ~clk;

    int failures = 0;
    int frame = 0;
    int cycle = -1;
    int edges_since_release = 0;
    bit released = 1'b0;
    logic smp_last = 1'b1;

    task automatic fail(input string what);
        failures++;
        $display("fail at %0t ns, frame %0d cycle %0d: %s", $time, frame, cycle, what);
    endtask

    `include "frame_table.svh"

    function automatic logic [5:0] word(input logic [3:0] code, input logic [1:0] gain);
        return {gain, code};
    endfunction

    // gain pins as the stage sees them
    function automatic logic [1:0] stage_gain(input logic [1:0] gain);
        return {gain[1], gain[1] | gain[0]};
    endfunction

    // frame position from smp's falling edge, which opens cycle 0
    always @(posedge clk) begin
        #1;
        if (released) begin
            edges_since_release++;
            if (smp_last && !smp) begin
                frame++;
                cycle = 0;
                if (frame == 1 && edges_since_release != 212)
                    fail($sformatf("first frame began %0d edges after release, expected 212", edges_since_release));
            end else if (cycle >= 0) begin
                cycle++;
            end
        end
        smp_last = smp;
    end

    // phases of every frame
    always @(negedge clk) begin
        if (released && cycle >= 0) begin
            if (cycle > 224)
                fail("frame longer than 225 cycles");
            check_frame_table(cycle, frame);
        end else if (released && cycle < 0 && edges_since_release >= 2) begin
            if (valid !== 1'b0)
                fail("valid high before the first frame");
            if (smp !== 1'b1)
                fail("smp open before the first frame");
        end
    end

    // codes move only at cycle 1, gains only at cycle 15
    logic [3:0] cs_last;
    logic [1:0] gain_last;
    always @(negedge clk) begin
        if (released && cycle >= 0) begin
            if (cs !== cs_last && cycle != 1)
                fail($sformatf("cs changed to %b away from cycle 1", cs));
            if ({gc, gb} !== gain_last && cycle != 15)
                fail($sformatf("gb gc changed to %b%b away from cycle 15", gb, gc));
        end
        cs_last = cs;
        gain_last = {gc, gb};
    end

    // the setting of a frame, checked at its cycle 30
    task automatic expect_setting(input int at_frame, input logic [5:0] expected);
        wait (frame == at_frame && cycle == 30);
        @(negedge clk);
        if ({cs} !== expected[3:0] || {gc, gb} !== stage_gain(expected[5:4]))
            fail($sformatf("setting cs %b gb %b gc %b, expected code %b gain %b", cs, gb, gc, expected[3:0], expected[5:4]));
    endtask

    task automatic at_cycle(input int at_frame, input int at);
        wait (frame == at_frame && cycle == at - 1);
        @(posedge clk);
    endtask

    localparam logic [5:0] FIRST = 6'b01_1010;
    localparam logic [5:0] SECOND = 6'b10_0101;
    localparam logic [5:0] THIRD = 6'b11_1111;
    localparam logic [5:0] GLITCH_A = 6'b00_0000;
    localparam logic [5:0] GLITCH_B = 6'b01_0011;

    task automatic run_sequence(input int base);
        // reset state, first frames blank
        expect_setting(base + 1, 6'b00_0000);

        // a code written mid-frame is taken at the next cycle 1
        at_cycle(base + 5, 8);
        {gsel, csel} = FIRST;
        expect_setting(base + 5, 6'b00_0000);
        expect_setting(base + 6, FIRST);

        // a code written on the latching edge waits a frame, whole
        at_cycle(base + 7, 1);
        {gsel, csel} = SECOND;
        expect_setting(base + 7, FIRST);

        // a gain written at cycle 15 leaves the frame's own gain
        at_cycle(base + 8, 15);
        {gsel, csel} = THIRD;
        expect_setting(base + 8, SECOND);
        expect_setting(base + 9, THIRD);

        // a word that never holds for two cycles is never taken
        at_cycle(base + 9, 222);
        repeat (8) begin
            {gsel, csel} = GLITCH_A;
            @(posedge clk);
            {gsel, csel} = GLITCH_B;
            @(posedge clk);
        end
        expect_setting(base + 10, THIRD);
        expect_setting(base + 11, GLITCH_B);
    endtask

    // power-up: the reset pin goes from unknown to low
    initial begin
        rst_n = 1'b0;
        #1000;
        @(negedge clk);
        rst_n = 1'b1;
        released = 1'b1;
        run_sequence(0);

        // asynchronous reset in mid-frame
        at_cycle(12, 100);
        #20;
        rst_n = 1'b0;
        released = 1'b0;
        #1;
        if (rst_i !== 1'b1 || rst_s !== 1'b1 || smp !== 1'b1 || valid !== 1'b0 || cs !== 4'b0000 || gb !== 1'b0 || gc !== 1'b0)
            fail("reset state not taken at once");
        {gsel, csel} = 6'b00_0000;
        #1000;
        @(negedge clk);
        frame = 0;
        cycle = -1;
        edges_since_release = 0;
        smp_last = 1'b1;
        rst_n = 1'b1;
        released = 1'b1;
        run_sequence(0);

        wait (frame == 12 && cycle == 20);
        $display("failures = %0d", failures);
        $finish;
    end

    // a run that hangs is a failure, not a pass
    initial begin
        #10ms;
        $display("time-out");
        $display("failures = %0d", failures + 1);
        $finish;
    end

endmodule
