`timescale 1ns / 1ps

module reset_tb;

    logic       clk = 1'b0;
    logic       rst_n;
    logic [3:0] csel = 4'bxxxx;
    logic [1:0] gsel = 2'bxx;
    logic       rst_i, rst_s, smp, gb, gc, valid;
    logic [3:0] cs;

    readout_ctrl dut (.*);

    always #50 clk = ~clk;

    int unknowns = 0;
    int samples = 0;

    // every output is known from the first instant of reset on, whatever
    // the select pins do while reset holds
    always @(negedge clk) begin
        samples++;
        if ((^{rst_i, rst_s, smp, cs, gb, gc, valid}) === 1'bx) begin
            unknowns++;
            $display("unknown output at %0t ns: rst_i %b rst_s %b smp %b cs %b gb %b gc %b valid %b",
                     $time, rst_i, rst_s, smp, cs, gb, gc, valid);
        end
    end

    // power-up: the reset pin goes from unknown to low
    initial begin
        rst_n = 1'b0;
        #1;
        if ((^{rst_i, rst_s, smp, cs, gb, gc, valid}) === 1'bx) begin
            unknowns++;
            $display("unknown output at the start of reset");
        end
        #2000;
        csel = 4'b0110;
        gsel = 2'b01;
        #1000;
        @(negedge clk);
        rst_n = 1'b1;
        repeat (3 * 225 + 100) @(posedge clk);
        $display("%0d clock edges sampled", samples);
        $display("unknowns = %0d", unknowns);
        $finish;
    end

endmodule
