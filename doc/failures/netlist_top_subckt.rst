Leaf netlists without a subcircuit line
=======================================

Netlisting a leaf with ``set top_subckt 1`` gave a flat netlist with no ``.subckt`` line for the
cell, so the top level could not instantiate it. The variable xschem reads is ``top_is_subckt``.
The Makefile sets that one and stops with an error when a netlist has no ``.subckt`` line of the
cell's own name.
