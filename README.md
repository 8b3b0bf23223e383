# ringstore

ringstore is a time-to-voltage converter with an eight-deep analog memory for the readout chip of a
wire drift chamber, in IHP SG13G2. A cascoded current source that never turns off is steered by a
saturated differential switch pair, a dump switch against eight per-channel measure switches on one
common node. An edge-triggered RS flip-flop with overlapping outputs drives the pair, so the selected
precharged cap_cmim hold capacitor is discharged for exactly the START-to-STOP interval. A multiplexer
and an sg13_hv PMOS source follower read the eight capacitors into a 2 pF pad load. Range 1 covers
5 to 20 ns and range 2 covers 5 to 35 ns, both designed for 0.28 V of discharge at full scale.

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

The figures below come from `signoff run signoff/ringstore.toml` on commit 9c10969. `isrc`,
`steer` and `holdarray` are simulated from their extracted layouts (capacitance only), `rsff` and
`readout` from their schematics with estimated wire loads. Droop runs at 125 C at every process
corner. signoff labels these rows "met on the schematic" because two blocks are still schematics.

| row of the specification | limit | tt | ss_cold | ff_hot | fs_hot_low | sf_cold_high |
|---|---|---|---|---|---|---|
| channels read back within 0.5 ns (`whole`) | 16 | 16 | 16 | 16 | 16 | 16 |
| range 1 deviation from line (`linearity`) | 0.25 ns | 0.018 | 0.012 | 0.003 | 0.003 | 0.027 |
| range 2 deviation from line (`linearity`) | 0.35 ns | 0.061 | 0.053 | 0.016 | 0.055 | 0.056 |
| range 1 slope at OUT, mV/ns (`linearity`) | none | 13.08 | 11.91 | 14.63 | 14.51 | 11.99 |
| range 2 slope at OUT, mV/ns (`linearity`) | none | 7.48 | 6.81 | 8.37 | 8.30 | 6.85 |
| gain spread, 10 mismatch samples (`spread`) | 1 % | 0.22 to 0.59 | | | | |
| read order, 10 mismatch samples (`spread`) | 0.1 mV | 0.17 to 0.21, unmet | | | | |
| droop in 5 us at 125 C (`droop`) | 10 mV | 2.42 | 0.88 | 8.26 | 1.68 | 3.82 |
| crosstalk on a held node (`xtalk`) | 2 mV | 0.061 | 0.042 | 0.565 | 0.171 | 0.040 |
| read settling to 1 mV (`settle`) | 50 ns | 13.8 | 15.2 | 13.0 | 25.6 | 9.4 |
| power, range 1, every 50 ns (`power`) | 0.7 mW, tt | 0.553 | | | | |
| timing noise, .noise estimate (`noise`) | 0.1 ns, stretch | 0.045 | 0.044 | 0.047 | 0.051 | 0.040 |

At tt the two ranges read 13.1 and 7.5 mV/ns at OUT, 5 % under the design's 14.0 and 8.0 mV/ns
at the hold node times a read gain of 0.98, because the drawn hold wiring adds about 0.13 pF to
each 2.0 pF node. The kit's capacitor corners move both slopes by about 10 %.

The read-order row is the project's own (`read_order` in `signoff/ringstore.toml`). A held node
drifts up by about 0.1 mV per microsecond at tt, so a channel read later reads slightly less, and
the row stays open in `signoff/pending` with the three attempts recorded in
`doc/failures/read_order.rst`.

VDD must be a quiet analog supply. The hold nodes are precharged to VDD and the read bus is reset
to VDD microseconds later, so a change of VDD between a write and its read goes straight into the
reading: 0.93 to 0.99 mV per mV, or 0.07 ns per mV in range 1 and 0.12 ns per mV in range 2
(`doc/supply.rst`).

No stability or start-up row applies. The design has no feedback amplifier, and every bias comes
from the external IREF through mirrors, so no block is self-biased.

![Transfer at tt](doc/transfer_tt.png)

![OUT over the whole bench at tt](doc/whole_out_tt.png)

The first point of each range (5 ns, the first write after the range is set) reads 0.2 to 0.5 mV
high and sets the range-2 figure, while the other points lie within 15 ps of the line.

Both figures are generated by `make plots` (`ringstore/plots.py`) from the `linearity` and `whole`
runs at tt on commit 8948a63, with the core extracted.

## Layout

`layout/isrc.py`, `layout/steer.py` and `layout/holdarray.py` draw the three blocks of the core
from the kit's PCells, and `make layout` writes them to `build/gds/`. Each block has a
configuration of its own (`signoff/BLOCK.toml`, kind analog) that runs DRC, LVS and extraction and
holds one row on that block at tt, ss_cold and ff_hot, with the other blocks as schematics. All
three pass (`signoff run signoff/BLOCK.toml` on commit 9c10969).

| block | size (um) | area (um2) | devices | matching | own row, worst of three corners |
|---|---|---|---|---|---|
| `isrc` | 90.2 x 26.5 | 2393 | 60 | 25 source units and their cascodes in one common-centroid row, dummies at the ends | range 2 deviation 0.066 ns (0.35 ns) |
| `steer` | 23.1 x 10.6 | 244 | 9 | nine identical switches in one row, dump in the middle, dummies at the ends, node A star-wired with equal 7.8 um branches | crosstalk 0.60 mV (2 mV) |
| `holdarray` | 415.8 x 143.0 | 59436 | 146 MOS, 32 cap_cmim | 32 units in two rows of 16, columns k and 15 - k per channel, a ring of 40 dummy units, one slice per column | crosstalk 0.59 mV (2 mV) |

The core's blocks add up to 62,073 um2. The hold nodes carry 116.11 to 116.27 fF of extracted
wiring inside `holdarray` (0.15 fF apart) and 1.62 to 1.66 fF inside `steer`, summed over every
extracted capacitor on each net by `python -m ringstore.netcap` in the netlists that
`signoff extract signoff/BLOCK.toml BLOCK` writes for commit 9c10969. No hold node is coupled to
another, because the hold buses run on Metal2 under a VSS plane on Metal3
(`doc/failures/holdarray_hold_taps.rst`). Node A carries 27.6 fF in `isrc` and 10.6 fF in `steer`.

![The drawn core: isrc, steer and holdarray](doc/layout_core.png)

The picture is made by `make picture` (`layout/picture.py`, which needs a python with the klayout
module) from the GDS of commit 9c10969. The blocks are drawn apart, and the top level joining
them is still the SPICE netlist with estimated wire loads between blocks.

The planted layout fault (`tests/faults/mirrored_column.patch`) numbers the mirrored half of the
capacitor array one column off, and LVS of `signoff/holdarray.toml` catches it. The planted
circuit fault (`tests/faults/crossed_rsel.patch`) crosses two read-select inputs in `readout`, and
the `function_tt` row catches it.

The crossings of the specification's ranges (slow and cold at high supply, fast and hot at low
supply, and the passives against the transistors) are run by `make crossings` outside CI and
recorded in `doc/crossings.rst`.

## Getting started

The project needs ngspice, xschem, KLayout, Magic, Netgen, the IHP SG13G2 kit under `$PDK_ROOT`,
Python 3 with its venv module, and `signoff`, the project's sign-off command. Only a run whose
last line is SIGNOFF PASS is signed off. Until every row is met the verdict is SIGNOFF OPEN, with
the open rows taken from `signoff/pending`.

The whole converter at typical, writing eight intervals in each range and printing the eight
readings of each:

    make main

The tests, then `signoff run` on every configuration in `signoff/`:

    make test

Both targets make a virtual environment in `build/venv` with numpy, scipy, pytest and matplotlib,
build the netlists from the schematics and the GDS of the drawn blocks, and write the stimuli.
`.ci/run` does the same on a fresh machine, including the system packages, and prints the time
each configuration took.

## Layout of the repository

| path | contents |
|---|---|
| `xschem/` | the five leaf cells |
| `layout/` | the KLayout scripts of `isrc`, `steer` and `holdarray`, and the layout picture |
| `spice/ringstore.spice` | the top level, with estimated wire loads on the nets between blocks |
| `benches/` | ngspice testbenches, one for each row of the specification, the supply-sensitivity and leakage runs, and the shared fixture |
| `ringstore/` | control sequences of the benches, the measurement code that turns a run into figures, and the net capacitance report |
| `tests/` | pytest tests of the measurement code, and the planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations (the whole converter and each drawn block), the locked limits and the pending list |
| `crossings/` | the configuration of the crossings run, which CI does not run |
| `doc/` | the design review table, the leakage, device-voltage, supply and crossings runs, and notes on design failures |
