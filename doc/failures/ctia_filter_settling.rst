Tail filter settling after power-up
===================================

With a 1.8 Mohm and 13 pF filter on the ctia_ota tail gate (23 us), the first full signoff run read a carry of 4 % at tt and a function_corners error of -3.1 % at ss_hot. The frame waveform showed the CTIA output falling by 34 mV over the third blank frame's window and by 4.5 mV over the dark frame's, with no photocurrent. The drift fell by a factor of 7 between the two windows, 45 us apart, which is the filter's time constant: the tail current, and with it the OTA's offset, was still settling from power-up when the first valid frame began.

The sequencer keeps VALID low for three frames (67.5 us) after reset, so every time constant in the channel must settle well within that. The filter is now 0.6 Mohm (two of the six long devices), about 8 us. At tt the carry fell to 0.03 % and the held level of the blank frame now equals the dark frame's to 0.2 mV. Read noise at ss_hot rose from 379.2 to 381.8 e-.
