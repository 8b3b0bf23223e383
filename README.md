# ringstore

ringstore is a time-to-voltage converter with an eight-deep analog memory for the readout chip of a
wire drift chamber, in IHP SG13G2. A cascoded current source that never turns off is steered by a
saturated differential switch pair, a dump switch against eight per-channel measure switches on one
common node. An edge-triggered RS flip-flop with overlapping outputs drives the pair, so the selected
precharged cap_cmim hold capacitor is discharged for exactly the START-to-STOP interval. A multiplexer
and an sg13_hv PMOS source follower read the eight capacitors into a 2 pF pad load. Range 1 covers
5 to 20 ns and range 2 covers 5 to 35 ns, both with about 0.29 V of discharge at full scale.

```
 IREF 10 uA   RANGE                      START STOP CLR
      |         |                              |
 +----v---------v----+               +---------v---------+
 | isrc              |               | rsff              |
 | 8 units always on |               | edge-triggered RS |
 | 6-unit range leg  |               | overlapping q, qb |
 +----+---------+----+               +----+---------+----+
      |node A   |IBUF 10 uA               |q        |qb
      |         |                 +-------v---------v-------------------------+
      |         |                 | holdarray                                 |
      |         |                 |  g_k = q AND WSEL_k, gd = qb, matched     |
      |         |                 |  8 x ( C_H 2 pF to VSS, PRE_k to VDD )    |<-- PRE[7:0] WSEL[7:0]
      |         |                 +----+--------------------------+-----------+
      |         |                      |g0..g7, gd                |h0..h7
 +----v---------|----------------------v----+                     |
 | steer   M_DUMP: A -> VDD                 |  drains h0..h7      |
 |         M_MEAS0..7: A -> h_k (saturated) +---------------------+
 +------------------------------------------+                     |
                |                                   +-------------v-------------+
                +---------------------------------->| readout   RSEL mux, RRST, |--> OUT (2 pF)
                                                    | hv PMOS follower on VDDR  |
                                                    +---------------------------+
                                                      RSEL[7:0]  RRST  REN
```

The core runs on VDD (1.08 to 1.32 V) with sg13_lv devices. The follower and its bias run on VDDR
(3.0 to 3.6 V) with sg13_hv devices. The current source is built from 2 uA units, 14 of them
(28 uA) in range 1 and 8 (16 uA) in range 2.

## Results

Every figure below comes from the schematic netlists (no layout is drawn yet), simulated by
`signoff sim signoff/ringstore.toml BENCH --corner CORNER` on the sources of this commit.
The full five-corner table is the one `signoff run` prints.

RESULTS_TABLE

Rows that are not met yet, and the parts of the specification that are not built yet, are listed
with their reasons in `signoff/pending`.

## Getting started

The project needs ngspice, xschem, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with numpy, scipy
and pytest, and `signoff`, the project's sign-off command. Only a run whose last line is
SIGNOFF PASS is signed off. Until every row is met the verdict is SIGNOFF OPEN, with the open rows
taken from `signoff/pending`.

The whole converter at typical, writing eight intervals in each range and printing the eight
readings of each:

    make main

The tests, then `signoff run` on every configuration in `signoff/`:

    make test

Both targets install the Python packages and build the netlists from the schematics first.
`.ci/run` does the same on a fresh machine, including the system packages.

## Layout of the repository

| path | contents |
|---|---|
| `xschem/` | the five leaf cells |
| `spice/ringstore.spice` | the top level, with estimated wire loads on every internal net |
| `benches/` | ngspice testbenches, one for each row of the specification, and the shared fixture |
| `ringstore/` | control sequences of the benches and the measurement code that turns a run into figures |
| `tests/` | pytest tests of the measurement code, and the planted faults in `tests/faults/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the design review table, the leakage and device-voltage runs, and notes on design failures |
