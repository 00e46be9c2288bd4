Integration bank: wiring in parallel with the feedback
=====================================================

Every coupling from IN or a top plate net to OUT lies in parallel with the
feedback units of the CTIA. IN to OUT adds to every code, and a plate to OUT
adds whenever its group is selected, because the plate then sits at IN. With
the first drawn bank, slope_match failed in ``signoff run
signoff/readout.toml`` of commit 3a0888c with 1.134 % at ff_hot sample 6 (codes 0 to
15 from -1.13 % to -0.49 %, against -0.50 % and -0.08 % on the schematic).

Cause
-----

The extraction after ``make layout`` held the couplings to OUT in the first
column of the table below. Extractions of scratch variants of the layout
script gave their sources:

- The reset switch lies across the feedback. Its source and drain strips
  (metal1 and local interconnect, 0.21 um apart over the 4 um width) carry
  0.66 fF when the kit device is extracted alone.
- A 1.6 um metal5 track across a unit couples about 0.55 fF to the bottom
  plate, through the metal3 edges outside the top plate and the metal4 contact
  strip. Eight tracks from the inner columns crossed a unit of the outer
  columns, four of them on plate3.
- The top plate of an inner unit faced the metal4 contact strip of the outer
  unit beside it across the column gap, 0.25 fF for each such unit.
- The metal3 bar that joined the columns under the last row widened every
  bottom plate of that row, 0.27 fF for each unit.
- The plate0 line over the top dummies ran nearest the first row, 0.23 fF.

Fix
---

layout/int_bank.tcl now draws:

- the reset switch with short source and drain contacts at the centre of the
  device and no metal1 strips, reached by its own mcon and via1;
- the group of eight in the two inner columns, so that only the units of
  plate0 to plate2 and IN sit in the outer columns and their tracks pass over
  dummies alone. The units of an inner column are joined in metal4 across the
  row gaps, and the first unit of the column rises in its column gap straight
  to the plate3 line over the top dummies;
- a VSS metal4 shield in each gap between an outer unit's contact strip and
  the inner unit beside it, tied to the ring bar between the top dummies;
- OUT links between the columns inside the rows, and a short bar under the
  corner unit where OUT leaves, in place of the bar under the last row;
- the lines over the top dummies in the order plate0, plate1, plate2, plate3
  from the top.

Plate2 keeps the corners, plate1 the two remaining outer places beside IN and
plate0, so every group stays about the centre of the array. The layout grows
from 11799 to 12229 um2 (figure ``int_bank.area_um2`` of ``signoff run
signoff/core.toml``), because the plate0 line now lies above the top dummies.

Results
-------

Couplings to OUT in build/layout/int_bank.pex.spice (``make layout``, then
``grep '^C' build/layout/int_bank.pex.spice | grep -w OUT``), before on the
layout script of commit 3a0888c:

.. list-table::
   :header-rows: 1

   * - Net
     - Before (fF)
     - After (fF)
   * - IN
     - 0.886
     - 0.222
   * - plate0
     - 0.414
     - 0.118
   * - plate1
     - 2.034
     - 0.237
   * - plate2
     - 2.899
     - 0.456
   * - plate3
     - 5.324
     - 2.102
   * - RST
     - 0.100
     - 0.074
   * - VSS
     - 60.7
     - 68.6

``signoff sim signoff/readout.toml gains --corner ff_hot -j 2`` on the new
extraction gives a worst slope error of 0.835 % over the 10 samples (sample 6,
code 0 at -0.835 %, code 15 at -0.247 %). At tt the same command with
``--corner tt`` gives 0.614 % (sample 6, code 0 at -0.614 %, code 15 at
-0.209 %).

Plate3 stays above a third of its former coupling. Its eight units still
couple to the row-gap ends of the bottom plates through the metal4 joins, and
the first unit of each inner column through its rise in the column gap. Code 0
also remains 0.33 % below the schematic at ff_hot sample 6, more than the
0.09 % that the remaining IN to OUT coupling accounts for.
