// the frame table at one cycle, included by the benches that keep a frame count
task automatic check_frame_table(input int cycle, input int frame);
    if (smp !== (cycle >= 15))
        fail($sformatf("smp is %b", smp));
    if (rst_i !== (cycle >= 1 && cycle <= 17))
        fail($sformatf("rst_i is %b", rst_i));
    if (rst_s !== (cycle >= 15 && cycle <= 24))
        fail($sformatf("rst_s is %b", rst_s));
    if (valid !== (frame >= 4 && cycle >= 4 && cycle <= 13))
        fail($sformatf("valid is %b", valid));
endtask
