Co-simulation voided by a step back in time
===========================================

The ``whole`` run at tt of a full ``signoff run`` printed "XSPICE time is behind vtime" and then
"Error: time reversal (2.59e-06->2.589973937e-06) in Icarus Shim VPI!", and signoff voided the run,
so ``function_tt`` and every row on ``whole`` had no value and both circuit faults on it could
catch nothing. The run itself went to its end. The same deck had passed at tt before a change of
the drawn hold array, and passed at the other four corners in the same run.

Cause
-----
ngspice rejected a time step after the co-simulated sequencer had been advanced to its end and
stepped back by 26 ps. The Icarus shim accepts a step back of up to one Verilog tick, and the tick
was 1 ps (``timescale 1ns/1ps``).

Fix
---
The sequencer and its co-simulation wrapper use a precision of 100 ps (``timescale 1ns/100ps``).
Every input of the co-simulation changes at least 200 ps from any other (clock edges every 2.5 ns,
BX 0.2 ns after an edge), so the order of events in the sequencer is unchanged. A precision of
1 ns was tried first: clock edges and the BX changes 0.2 ns after them then fell into one tick, the
sequencer saw every BX at a wrong phase, and ``whole`` read nothing.
