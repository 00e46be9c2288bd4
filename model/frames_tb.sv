`timescale 1ns / 1ps

module frames_tb;
    parameter real STEP_NS = 5.0;

    real iph;
    logic rst_i, rst_s, smp, gb, gc;
    logic [3:0] cs;
    real out;

    channel_model #(.STEP_NS(STEP_NS)) dut (
        .iph(iph), .rst_i(rst_i), .rst_s(rst_s), .smp(smp), .cs(cs), .gb(gb), .gc(gc), .out(out));

    // frames back to back as the sequencer runs them, from cycle 15 of a frame
    // in reset; the photocurrent and the code change inside the ctia reset
    initial begin
        string path, line;
        int handle, count, number, code, gain, frame;
        real current;
        if (!$value$plusargs("frames=%s", path)) $fatal(1, "frames_tb: no +frames=FILE");
        handle = $fopen(path, "r");
        if (handle == 0) $fatal(1, "frames_tb: cannot open %0s", path);
        rst_i = 1'b1;
        rst_s = 1'b1;
        smp = 1'b1;
        iph = 0.0;
        cs = 4'd0;
        gb = 1'b0;
        gc = 1'b0;
        number = 0;
        frame = 0;
        while (!$feof(handle)) begin
            line = "";
            if ($fgets(line, handle) == 0) break;
            number++;
            count = $sscanf(line, "%d %d %f", code, gain, current);
            if (count <= 0) continue;
            if (count != 3 || code < 0 || code > 15 || !(gain == 1 || gain == 2 || gain == 4))
                $fatal(1, "frames_tb: %0s line %0d is not 'code gain current': %0s", path, number, line);
            if (frame > 0) begin
                #100 rst_i = 1'b1;
                #400 iph = current;
                cs = code;
                #900 $display("held %0d %.9f", frame - 1, out);
                #100 rst_s = 1'b1;
                smp = 1'b1;
                gb = gain >= 2;
                gc = gain >= 4;
            end else begin
                iph = current;
                cs = code;
                gb = gain >= 2;
                gc = gain >= 4;
            end
            #300 rst_i = 1'b0;
            #700 rst_s = 1'b0;
            #20000 smp = 1'b0;
            frame++;
        end
        $fclose(handle);
        if (frame == 0) $fatal(1, "frames_tb: %0s holds no frame", path);
        #1400 $display("held %0d %.9f", frame - 1, out);
        $finish;
    end
endmodule
