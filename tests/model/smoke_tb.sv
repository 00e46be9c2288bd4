`timescale 1ns / 1ps

module smoke_tb;
    real iph;
    logic rst_i, rst_s, smp, gb, gc;
    logic [3:0] cs;
    real out;
    int failures;

    channel_model dut (.iph(iph), .rst_i(rst_i), .rst_s(rst_s), .smp(smp), .cs(cs), .gb(gb), .gc(gc), .out(out));

    // one frame: ctia release, clamp 500 ns later, sample 20 us after the clamp,
    // output read where the adc holds it
    task automatic frame(input real current, input int code, input int gain, output real change);
        iph = current;
        cs = code;
        gb = gain >= 2;
        gc = gain >= 4;
        rst_i = 1'b1;
        rst_s = 1'b1;
        smp = 1'b1;
        #1800 rst_i = 1'b0;
        #700 rst_s = 1'b0;
        #20000 smp = 1'b0;
        #1400 change = out - 0.45;
    endtask

    task automatic expect_change(input real current, input int code, input int gain);
        real change, ideal;
        frame(current, code, gain, change);
        ideal = gain * current * 20e-6 / ((code + 1) * 0.25e-12);
        if (change < ideal - 1e-4 || change > ideal + 1e-4) begin
            $display("FAIL code %0d gain %0d: change %.6f V, expected %.6f V", code, gain, change, ideal);
            failures++;
        end else begin
            $display("ok   code %0d gain %0d: change %.6f V", code, gain, change);
        end
    endtask

    initial begin
        failures = 0;
        iph = 0.0;
        expect_change(10e-9, 0, 1);
        expect_change(2.5e-9, 0, 4);
        expect_change(5e-9, 3, 2);
        expect_change(40e-9, 15, 4);
        expect_change(0.0, 7, 1);
        $display("failures = %0d", failures);
        $finish;
    end
endmodule
