Flip-flop layout
================

Four faults met while drawing ``rsff`` (``layout/rsff.py``), found by DRC or by the extraction.

1. The pSD box over the PMOS row stopped 0.12 um short of the PCells' own pSD, which leaves 26
   notches under 0.31 um (pSD.b). The box now spans the whole PMOS row with 0.3 um to spare.
2. The VSS tap ring drawn as in ``steer`` put side and row contacts 0.15 um apart (Cnt.b). The sides
   now stop 0.25 um short of the rows, with Metal1 continuous and pSD strips over the sides.
3. The 0.29 um square Metal2 landing in the Q, QB and CLR via stacks was under the minimum area
   (M2.d). It is now 0.4 um square.
4. The first extraction gave the two feedback nets 3.74 and 2.89 fF, because only one of them ran
   beside the CLR track. The CLR track now runs between them, which gives 3.56 and 3.61 fF.
