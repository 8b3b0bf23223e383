No operating point at ss_cold
=============================

After the PRE and RSEL pairs were lengthened, every bench at ss_cold stopped in the operating point
("timestep too small", then NaN on every node) although nothing in the circuit had changed its
function. The same netlist converged with the old lengths, and gmin stepping and source stepping
both failed.

Cause
-----
At -40 C on slow devices the mid node of each stacked pair, and other nodes held only by off
devices, are tied to the rest of the circuit by almost no conductance. The default Sparse 1.3
solver returned NaN on that matrix.

Fix
---
The benches run with ngspice's KLU solver (``klu`` in the options of ``signoff/ringstore.toml``),
which converges at once on the same netlist. ngspice has no noise analysis under KLU, so the
``noise`` deck switches back to Sparse 1.3. There the same trouble came back at sf_cold_high from
the seven idle hold nodes, which the deck had left floating. They are now precharged, as idle
channels are in operation.
