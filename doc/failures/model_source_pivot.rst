Model source sweeps without a DC operating point at ss_cold
===========================================================

With the trim banks in place, the model bench stopped at ss_cold in the clean-clone CI run of
commit 0e2cbe5: ``source.sp failed: Transient op finished``. Both DC sweeps of the deck (node A from
0.1 V, and the hold node from 0.02 V above VDD) found a singular matrix at their first point, gmin
and source stepping failed, and ngspice fell back to a transient operating point, which the bench
refuses because a latch can be left anywhere by it.

Cause
-----
A numerical one. The deck is unchanged but for the hold array's eight new PRE_LATE outputs, and the
same deck with the hold array of commit 1d4942d converges at once. Swapping the solver to Sparse
1.3, or raising KLU's relative pivot threshold, also converges at once, so the matrix is not
singular, only badly pivoted at that first point.

Fix
---
``benches/model/source.sp`` sets ``pivrel=1e-2 pivtol=1e-14``. Run by hand on the ss_cold netlists
of that CI run, both sweeps converge directly, and their currents agree with a Sparse 1.3 run
within 3e-9 relative and with the transient fallback within 2e-6.
