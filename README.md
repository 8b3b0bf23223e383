# ringstore

ringstore is a time-to-voltage converter with an eight-deep analog memory for the readout chip of a
wire drift chamber, in IHP SG13G2. A cascoded current source that never turns off is steered by a
saturated differential switch pair, a dump switch against eight per-channel measure switches on one
common node. An edge-triggered RS flip-flop with overlapping outputs drives the pair, so the selected
precharged cap_cmim hold capacitor is discharged for exactly the START-to-STOP interval. A multiplexer
and an sg13_hv PMOS source follower read the eight capacitors into a 2 pF pad load. Range 1 covers
5 to 20 ns and range 2 covers 5 to 35 ns, both designed for 0.28 V of discharge at full scale. A
synthesised sequencer on a 200 MHz clock locked to the bunch crossing writes the capacitors in
round-robin order and reads them back on request. The user's description of the IP is
`doc/datasheet.rst`.

## Results

`.ci/run` on a clean clone of commit 478c94d, under `env -i PATH=/usr/local/bin:/usr/bin:/bin
HOME= PDK_ROOT=$PDK_ROOT`, ran the tests and `signoff run` on every configuration in `signoff/` in
29 minutes on 8 cores. `signoff/isrc.toml`, `signoff/steer.toml` and `signoff/holdarray.toml` end
SIGNOFF PASS. `signoff/ringstore.toml` meets every row of the specification, and its verdict is
SIGNOFF OPEN: the one row it misses is the project's own `read_order` (below), which stands in
`signoff/pending` after three recorded attempts.

| row | limit | tt | ss_cold | ff_hot | fs_hot_low | sf_cold_high | source |
|---|---|---|---|---|---|---|---|
| channels read back within 0.5 ns, sequencer co-simulated (`whole`) | 16 | 16 | 16 | 16 | 16 | 16 | extracted core |
| range 1 deviation from line (`linearity`) | 0.25 ns | 0.018 | 0.012 | 0.003 | 0.003 | 0.027 | extracted core |
| range 2 deviation from line (`linearity`) | 0.35 ns | 0.061 | 0.053 | 0.016 | 0.055 | 0.056 | extracted core |
| gain spread, 10 mismatch samples (`spread`) | 1 % | 0.22 to 0.59 | | | | | extracted core |
| droop in 5 us at 125 C (`droop`) | 10 mV | 2.42 | 0.88 | 8.26 | 1.68 | 3.82 | extracted core |
| crosstalk on a held node (`xtalk`) | 2 mV | 0.061 | 0.042 | 0.565 | 0.171 | 0.040 | extracted core |
| read settling to 1 mV (`settle`) | 50 ns | 13.8 | 15.2 | 13.0 | 25.6 | 9.4 | extracted core |
| power, range 1, every 50 ns (`power`) | 0.7 mW | 0.553 | | | | | extracted core |
| timing noise, .noise estimate (`noise`) | 0.1 ns, stretch | 0.045 | 0.044 | 0.047 | 0.051 | 0.040 | extracted core |
| model slope against the transistors (`model`) | 1 % | 0.22 | 0.20 | 0.02 | 0.35 | 0.15 | model and extracted core |
| sequencer bench failures (`seq`) | 0 | 0 | | | | | RTL in Icarus |
| unknown outputs after reset (`seq`) | 0 | 0 | | | | | RTL in Icarus |
| route violations (`flow`) | 0 | 0 | | | | | routed sequencer |
| setup slack, worse of slow and fast (`flow`) | 0 ns | 0.408 | | | | | routed sequencer |
| hold slack, worse of slow and fast (`flow`) | 0 ns | 0.074 | | | | | routed sequencer |
| read order, 10 mismatch samples (`spread`) | 0.1 mV | 0.17 to 0.21, unmet | | | | | extracted core |

"Extracted core" means that `isrc`, `steer` and `holdarray` are simulated from their extracted
layouts (capacitance only), while `rsff`, `readout` and the top level joining the blocks are
schematics with estimated wire loads. signoff therefore labels these rows "met on the schematic".
Droop runs at 125 C at every process corner, and the power, spread and read-order rows run at tt as
the specification names. The range 1 row also meets its 0.1 ns stretch limit at every corner. The
three planted faults of the configuration (crossed read selects in `readout`, swapped range
inverters in `isrc`, and a write pointer that wraps at seven in the sequencer) and the layout fault
of `signoff/holdarray.toml` are each caught by their rows.

The read-order row is the project's own (`read_order` in `signoff/ringstore.toml`). A held node
drifts up by about 0.1 mV per microsecond at tt, so a channel read later reads slightly less, and
the row stays open with the three attempts recorded in `doc/failures/read_order.rst`.

VDD must be a quiet analog supply. The hold nodes are precharged to VDD and the read bus is reset
to VDD microseconds later, so a change of VDD between a write and its read goes straight into the
reading: 0.93 to 0.99 mV per mV, or 0.07 ns per mV in range 1 and 0.12 ns per mV in range 2
(`doc/supply.rst`).

No stability or start-up row applies. The design has no feedback amplifier, and every bias comes
from the external IREF through mirrors, so no block is self-biased.

## Design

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
(28 uA) in range 1 and 8 (16 uA) in range 2. At tt the two ranges read 13.1 and 7.5 mV/ns at OUT
(`linearity` and `whole`, extracted core, the clean-clone run of 478c94d above), 5 % under the design's 14.0 and 8.0 mV/ns at the hold node times a read gain of 0.98, because the
drawn hold wiring adds about 0.13 pF to each 2.0 pF node. The kit's capacitor corners move both
slopes by about 10 %.

![Transfer at tt](doc/transfer_tt.png)

The first point of each range (5 ns, the first write after the range is set) reads 0.2 to 0.5 mV
high and sets the range-2 figure, while the other points lie within 15 ps of the line. The cause
has not been traced.

The sequencer (`rtl/sequencer.sv`, `doc/sequencer.rst`) writes one channel every 50 ns slot. A BX
strobe marks the clock edge that launches START and sets the slot counter, CLR closes a window
without STOP at START + 22.5 ns (range 1) or + 37.5 ns (range 2), and a read request stops writing
and reads the finished results from oldest to newest, each with its channel, BX number and range.
The `whole` bench runs it in Icarus through ngspice's d_cosim, with the clock, BX, START and STOP
from the bench, so the function row covers the logic at every corner. Its own bench (`seq`) replays
random and directed sequences through an event model of the core built on the numpy model, and an
Icarus test checks that no output is unknown after reset. The kit's stock OpenROAD flow places and
routes it on sg13g2_stdcell at 5 ns (`flow/`, `make flow`): 1,661 cells with 191 flip-flops on a
240 x 240 um die (`flow` bench in the same run).

![OUT over the whole bench at tt](doc/whole_out_tt.png)

Both figures are generated by `make plots` (`ringstore/plots.py`) from the `linearity` and `whole`
runs at tt that `make signoff` leaves, here from the clean-clone run of commit 478c94d with the core
extracted.

The numpy model (`ringstore/model.py`, `doc/model.rst`) builds the transfer from block runs at each
corner (source current against hold voltage, hold capacitance, switching offset, read gain,
leakage and .noise) and is compared with a short run of the whole chain on the extracted core.
`make model-records` writes its transfer in 0.1 ns steps and the DNL at every corner to
`doc/model_records.rst`.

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

The crossings of the specification's ranges (slow and cold at high supply, fast and hot at low
supply, and the passives against the transistors) are run by `make crossings` outside CI and
recorded in `doc/crossings.rst`. They were run before the sequencer joined the `whole` bench.

## Planted faults

Each fault is a patch that signoff applies to a copy of the project before it runs the row named.

| patch | slip | caught by |
|---|---|---|
| `tests/faults/crossed_rsel.patch` | two read-select inputs crossed in `readout` | `function_tt` (`whole`) |
| `tests/faults/range_polarity.patch` | the range inverters of `isrc` swapped, in the schematic and the layout, so range 1 runs on 8 units and range 2 on 14; the model's range-2 slope moves with the transistors' (`doc/model.rst`) | `function_tt` (`whole`) |
| `tests/faults/pointer_wraps_at_seven.patch` | the sequencer's write pointer wraps after channel 6 | `sequencer_bench` (`seq`) |
| `tests/faults/mirrored_column.patch` | the mirrored half of the capacitor array numbered one column off | LVS of `signoff/holdarray.toml` |

## Getting started

The project needs ngspice, xschem, KLayout, Magic, Netgen, Icarus Verilog, Yosys, OpenROAD with
the OpenROAD flow scripts (`$FLOW_HOME`, by default `/opt/orfs/flow`), the IHP SG13G2 kit under
`$PDK_ROOT`, Python 3 with its venv module, and `signoff`, the project's sign-off command. Only a run whose
last line is SIGNOFF PASS is signed off. Until every row is met the verdict is SIGNOFF OPEN, with
the open rows taken from `signoff/pending`.

The whole converter with its sequencer at typical, writing eight intervals in each range and
printing the reading of each:

    make main

The tests, then `signoff run` on every configuration in `signoff/`:

    make test

Both targets make a virtual environment in `build/venv` with numpy, scipy, pytest and matplotlib,
build the netlists from the schematics and the GDS of the drawn blocks, compile the sequencer for
the co-simulation, and write the stimuli.
`.ci/run` does the same on a fresh machine, including the system packages, and prints the time
each configuration took.

## Layout of the repository

| path | contents |
|---|---|
| `xschem/` | the five leaf cells |
| `layout/` | the KLayout scripts of `isrc`, `steer` and `holdarray`, and the layout picture |
| `spice/ringstore.spice` | the top level, with estimated wire loads on the nets between blocks |
| `rtl/sequencer.sv` | the write-pointer and readout sequencer |
| `benches/` | ngspice testbenches, one for each row of the specification, the supply-sensitivity and leakage runs, and the shared fixture; `benches/cosim/` joins the sequencer to `whole`, `benches/model/` holds the model's block runs, `benches/seq/` the sequencer's Icarus benches |
| `flow/` | the sequencer's OpenROAD configuration, constraints and timing script |
| `ringstore/` | control sequences of the benches, the measurement code that turns a run into figures, the model and its bench, the sequencer's checker, the flow script, and the net capacitance report |
| `tests/` | pytest tests of the measurement code, report excerpts in `tests/cases/`, and the planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations (the whole converter and each drawn block), the locked limits and the pending list |
| `crossings/` | the configuration of the crossings run, which CI does not run |
| `doc/` | the datasheet, the design review table, the sequencer and the model, the leakage, device-voltage, supply and crossings runs, and notes on design failures |
