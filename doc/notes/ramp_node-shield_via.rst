Shield via at the end of its riser
==================================

The VSS riser that feeds the two met2 shields beside the RAMP line first ended
flush with the top shield's via1. Both decks flagged it: KLayout's via.5a wants
0.085 um of met1 past the cut on two adjacent sides, and Magic wants the met1
to reach 0.03 um past the drawn via square in one direction. The riser now
runs 0.07 um past the via, and the shields sit 0.55 um from the RAMP pad.
