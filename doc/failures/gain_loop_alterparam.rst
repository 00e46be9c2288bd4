Several parameters on one alterparam line
=========================================

The first gain_loop set each state with one line such as ``alterparam reset=0 track=1 gain_b=0 gain_c=0`` followed by ``reset``. ngspice changed only the first parameter on the line, so at tt the four tracking and hold states printed one margin (90.3 deg) and the two reset states another (81.0 deg).

The bench now drives its logic pins from DC sources and sets each state with one ``alter`` per source, using ``.csparam vdd={vdd}`` for the high level. The six states give six different margins and low-frequency loop gains in the ratio of their feedback factors.
