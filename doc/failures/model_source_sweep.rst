Model bench without a source table at ff_hot
============================================

The first ``model`` run at ff_hot stopped without parameters: the source's current against node A
could not be read at the node's working level.

Cause
-----
``benches/model/source.sp`` swept node A over a range fixed from tt. At ff_hot (1.32 V, fast
devices) node A sits above the top of that first range, so the table held no point at the level
the model needed.

Fix
---
The sweep now runs from 0.1 V to 1.3 V, which holds node A at every corner. The records of every
corner in ``doc/model_records.rst`` come from that deck.
