Integration bank: top plate wiring over OUT
===========================================

In the first drawn int_bank every top plate left on the left of its unit and
ran on a metal5 track to the right-hand buses, so a track crossed the bottom
plate contact of every unit between its own and the buses. The reset switch
had its IN and OUT lines side by side under the switch. ``signoff extract
signoff/core.toml int_bank`` gave, beyond the 11.425 fF per unit that Magic
counts twice (int_bank_mim_extraction), 4.7 fF from IN to OUT and 2.1 fF from
plate0 to OUT, which would read about -2.2 % at code 0 against the 1 % of
int_bank_match. A Magic extraction of one unit crossed by a 1.6 um metal5
track gave 0.53 fF to its bottom plate, the reset lines about 1.1 fF.

The right half of the array is now turned half round, so the array is
symmetric about its centre and every top plate leaves toward the nearer side.
No track crosses more than one bottom plate contact, and the fixed unit and
the unit of plate0 cross none. The OUT links between bottom plates are 1 um
wide, and the reset switch takes IN from above and OUT from below. The
couplings are now 0.89 fF from IN to OUT and 0.41 fF from plate0, and the
bank bench reads 0.555 % at tt (``signoff sim signoff/core.toml bank --corner
tt --samples 0``).
