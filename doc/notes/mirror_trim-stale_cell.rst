mirror_trim: layout drawn over the previous run
===============================================

The first layout script opened the cell with ``load mirror_trim``. In
build/layout that reads the mirror_trim.mag of the run before, so every run
painted on top of the old geometry. Magic flagged two mcons on the IREF decap
gate with no met1 over them, although the script drew only one mcon there,
under its met1: the other two were left from an earlier version. The script
now creates the cell empty with ``cellname create`` before it loads it, and a
second run gives the same .mag as the first.
