Held slope at 4x over 1 % in the model sweep
============================================

The fitted model's sweep reads its largest slope error at code 0 and 4x at every corner, against G T / (N C) with C the lone kit unit of the same run: -1.048 % at tt, -0.812 % at ss_cold, -1.256 % at ss_hot, -1.387 % at ff_hot and -1.403 % at ff_hot_low. The runs were ``signoff sim signoff/readout.toml model --corner CORNER --samples 0`` at commit 5bc6f72, in ``make sweep`` (doc/sweep.rst). The model agrees with the transistors at 1x within 0.1 % at every corner, and meets its held outputs of the 4x fit frame within 0.12 mV.

The held slope at 4x carries every error of the chain at once. At tt the fitted parts are the code 0 capacitance against the kit unit (250.48 against 249.99 fF, -0.20 %), the ctia's finite gain ((1 + C_in / C) / A with A of 3300 to 4800, about -0.15 %), the 4x gain while tracking (3.9946, -0.14 %), its lag frozen by SMP (52 ns of a 20 us window, -0.26 %) and the driver (0.99974, -0.03 %). These add to -0.77 %. The remaining -0.28 % is not apportioned here. The transistor frame bench shows the same sign and size (function_corners, -1.357 % at ff_hot_low against its 2 % limit).

No fix is made in the model bench, because the figure is the design's. Each part alone meets its own row (slope_match and stage_gain_match, 1 % each), but the held product does not. A smaller lag in the 4x tracking loop or more ctia gain at the bottom of its swing would bring it inside. model_sweep_slope stays as a listed miss until then.
