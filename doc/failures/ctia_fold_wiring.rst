CTIA: fold node wiring after extraction
=======================================

The first drawing of the degenerated ctia_ota placed each sink as two halves of 14 fingers (6.5/4 um), a row about 290 um wide. On the extraction ``signoff sim signoff/readout.toml ctia_loop --corner tt`` read 62.2 deg against 69.0 deg on the schematic, worst at the 4 pF code integrating at 4x.

The fold lines crossed the whole sink row and carried 139 and 166 fF of wiring. A scratch loop run of the extracted netlist without that capacitance read 67.0 deg.

Each sink half now has 4 fingers of 22.75 um, which narrows the row to about 115 um and leaves 109 to 129 fF on the fold nodes, and the tail has 21 units (103 uA) instead of 22, which lowers the pair's gm and gives the folded branches 2.5 uA more. The extracted loop then read 67.1 deg at tt in the same scratch run. Figures are from the working tree on commit 88bcec9 with the layout rebuilt by ``make layout``.
