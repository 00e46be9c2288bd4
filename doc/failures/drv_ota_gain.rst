Driver OTA open-loop gain
=========================

The first drv_ota had its lvt input pair with the bodies tied to the common source, 0.5 um long, over an nfet_01v8 mirror of the same length. In driver_loop at tt the loop gain in reset was only 53 dB.

The pair's common source sat at 0.99 V while the mirror held both drains at 0.76 V, so the input devices had 0.23 V across them against a Vdsat of 0.14 V and an output conductance of 23 uS each. The first stage gave a gain of about 9.

The pair bodies now go to VDD, which lifts the common source to 1.16 V by body effect and leaves the pair 0.34 V above Vdsat. The pair, the mirror and the second-stage nfet are 1.5 um long. The loop gain in reset is 76 dB at tt, and the tail keeps 0.24 V above Vdsat at ss_cold.
