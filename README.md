# ringstore

ringstore is a time-to-voltage converter with an eight-deep analog memory for the readout chip of a
wire drift chamber, in IHP SG13G2. A cascoded current source that never turns off is steered by a
saturated differential switch pair, a dump switch against eight per-channel measure switches on one
common node. An edge-triggered RS flip-flop with overlapping outputs drives the pair, so the selected
precharged cap_cmim hold capacitor is discharged for exactly the START-to-STOP interval. A multiplexer
and an sg13_hv PMOS source follower read the eight capacitors into a 2 pF pad load. Range 1 covers
5 to 20 ns and range 2 covers 5 to 35 ns, both designed for 0.28 V of discharge at full scale. A
synthesised sequencer on a 200 MHz clock locked to the bunch crossing writes the capacitors in
round-robin order and reads them back on request. Each channel has a 5-bit capacitive pedestal trim
DAC, whose codes the sequencer holds, so the back-end can bring the eight channels' pedestals
together within one code. The user's description of the IP is `doc/datasheet.rst`.

## Results

`.ci/run` on a clean clone of commit 8dd763e, under `env -i PATH=/usr/local/bin:/usr/bin:/bin HOME=
PDK_ROOT=$PDK_ROOT`, ran the tests and `signoff run` on every configuration in `signoff/` in 101
minutes on 8 cores, 775 CPU-minutes in all. The six block configurations (`signoff/isrc.toml`,
`signoff/steer.toml`, `signoff/rsff.toml`, `signoff/holdarray.toml`, `signoff/readout.toml` and
`signoff/trimdac.toml`) end SIGNOFF PASS. `signoff/ringstore.toml` meets every row but one and ends
SIGNOFF OPEN. The open row is the project's own `trim_lsb`: one trim code follows VDD, whose ratio
over the supply range is wider than the row's window, and after three recorded attempts it misses by
about 1 % at ss_cold and ff_hot (`doc/failures/trimdac_lsb_window.rst`). It stands in
`signoff/pending` with its best figure, beside the sixteen-deep memory, which is later work. In a
lone clone the lock check has no locked limits beside the project to compare with and says so (N/A).

CI is too slow. It misses its 30-minute aim on 8 cores by more than three times, and on a 2-core
machine it would take between 3 and 6.5 hours (775 CPU-minutes, of which a run alone needs about
half) against the two hours it is allowed; only with 8 cores does it end inside them. Every bench of
the whole chain costs about 30 ms of CPU a time point with the eight trim banks in, most points fall
on the control lines' edges, and the `whole` bench's co-simulated sequencer makes ngspice cut its
truncation tolerance from 7 to 1. Sampled from the process table in the run above, `whole` takes 176
CPU-minutes over its five corners, `linearity` 110, `continuous` 92 and `spread` 90 over its ten
samples; eight runs sharing the eight cores each take about twice as long as one run alone.
`doc/failures/ci_time.rst` gives what was tried: larger step limits on the flat holds (kept where
the figures did not move), and `whole` at ngspice's usual tolerance, not kept because it cut 4 mV
off the largest lv device voltage. A run stuck in an operating point held an earlier CI past its two
hours (`doc/failures/model_hold_op.rst`); every run but `whole`, `linearity` and `continuous` now
ends within 30 minutes. Halving CI's CPU without giving up a row, by driving the benches on the RTL's
timing with fewer edges, is the next steps' work.

| row | limit | tt | ss_cold | ff_hot | fs_hot_low | sf_cold_high | source |
|---|---|---|---|---|---|---|---|
| channels read back within 0.5 ns, sequencer co-simulated (`whole`) | 16 | 16 | 16 | 16 | 16 | 16 | extracted leaves |
| range 1 deviation from line (`linearity`) | 0.25 ns | 0.001 | 0.011 | 0.001 | 0.004 | 0.001 | extracted leaves |
| range 2 deviation from line (`linearity`) | 0.35 ns | 0.003 | 0.002 | 0.015 | 0.005 | 0.002 | extracted leaves |
| gain spread, 10 mismatch samples (`spread`) | 1 % | 0.29 to 0.42 |  |  |  |  | extracted leaves |
| droop in 5 us at 125 C (`droop`) | 10 mV | 2.00 | 0.35 | 6.78 | 1.10 | 3.19 | extracted leaves |
| crosstalk on a held node (`xtalk`) | 2 mV | 0.027 | 0.023 | 0.077 | 0.006 | 0.023 | extracted leaves |
| read settling to 1 mV (`settle`) | 50 ns | 12.8 | 14.8 | 10.2 | 19.2 | 8.1 | extracted leaves |
| power of the analog core from VDD and VDDR, range 1, a measurement every 50 ns, buffer on (the sequencer, on its own supply, not counted) (`power`) | 0.7 mW | 0.556 |  |  |  |  | extracted leaves |
| timing noise, .noise estimate (`noise`) | 0.1 ns, stretch | 0.060 | 0.057 | 0.062 | 0.068 | 0.053 | extracted leaves |
| model slope against the transistors (`model`) | 1 % | 0.04 | 0.03 | 0.04 | 0.07 | 0.03 | model and extracted leaves |
| sequencer bench failures (`seq`) | 0 | 0 |  |  |  |  | RTL in Icarus |
| unknown outputs after reset (`seq`) | 0 | 0 |  |  |  |  | RTL in Icarus |
| route violations (`flow`) | 0 | 0 |  |  |  |  | routed sequencer |
| setup slack, worse of slow and fast (`flow`) | 0 ns min | 0.354 |  |  |  |  | routed sequencer |
| hold slack, worse of slow and fast (`flow`) | 0 ns min | 0.073 |  |  |  |  | routed sequencer |
| *the project's own rows* | | | | | | | |
| range 1 deviation from line, continuous writing, each process at 125 C and 1.08 V (`continuous`) | 0.25 ns | 0.041 | 0.106 | 0.015 | 0.030 | 0.051 | extracted leaves |
| range 2 deviation from line, continuous writing, each process at 125 C and 1.08 V (`continuous`) | 0.35 ns | 0.079 | 0.195 | 0.046 | 0.057 | 0.101 | extracted leaves |
| spread at 5 ns after the trim search, 5 mismatch samples (`trimsearch`) | 1 LSB | 0.51 to 0.81 |  |  |  |  | extracted leaves |
| read order, 10 mismatch samples (`spread`) | 0.1 mV | 0.022 to 0.051 |  |  |  |  | extracted leaves |
| channel residual from its range line, trim codes loaded (`whole`) | 0.05 ns | 0.009 | 0.016 | 0.033 | 0.010 | 0.007 | extracted leaves |
| OUT movement before a reset strobe (`whole`) | 0.05 mV | 0.0001 | 0.0001 | 0.0011 | 0.0016 | 0.0000 | extracted leaves |
| first write after a range change (`rangestep`) | 0.1 mV | 0.004 | 0.013 | 0.004 | 0.022 | 0.000 | extracted leaves |
| lv device voltage less VDD (`whole`) | 0.15 V | 0.121 | 0.146 | 0.111 | 0.102 | 0.141 | extracted leaves |
| switch gates both high at a change, shortest (`overlap`) | 50 ps min | 150 | 232 | 110 | 182 | 123 | extracted leaves |
| switch gates both high at a change, longest (`overlap`) | 300 ps | 173 | 262 | 133 | 210 | 143 | extracted leaves |
| slowest switch-gate edge (`overlap`) | 150 ps | 79 | 111 | 62 | 108 | 58 | extracted leaves |
| one trim code at the hold node (`trim`), open | 0.37 to 0.45 mV | 0.410 | 0.367 | 0.454 | 0.372 | 0.448 | extracted leaves |
| full trim code at the hold node (`trim`) | 11 mV min | 12.72 | 11.37 | 14.09 | 11.54 | 13.89 | extracted leaves |
| trim DNL from the bit weights (`trim`) | 0.5 LSB | 0.15 | 0.14 | 0.16 | 0.16 | 0.14 | extracted leaves |
| held node while another channel steps the full code (`trim`) | 0.05 mV | 0.0007 | 0.0007 | 0.0007 | 0.0007 | 0.0007 | extracted leaves |

Every row simulates all six leaves from their extracted layouts (capacitance only), the eight trim
banks included. Only the top level joining them is still the hand-written netlist with estimated
wire loads between blocks, and the benches' kit buffers are simulated from their SPICE netlist, so
signoff labels the rows "met on the schematic". With the top level undrawn, a neighbour's plates
reach a held node only through the supplies, so the trim crosstalk row is in microvolts until the
macro's wiring is extracted. The mismatch samples of `spread` and `trimsearch` follow the netlist's
devices, so the shorter precharge pair of commit 0353368 drew new ones (gain spread 0.22 to 0.53 %
in the run of 62a0950). Droop runs at 125 C at every process corner, and the power, spread and
read-order rows run at tt as the specification names. The range 1 row also meets its 0.1 ns stretch
limit at every corner. The rows below the specification's are the project's own. The two continuous
rows hold the specification's linearity limits in the sequencer's normal running state, each
channel written one slot after its previous result, mostly over range, was given up, with each
process at 125 C and 1.08 V, where the precharge is weakest; at ss one slot leaves 2.15 mV of an
over-range result on the node (`doc/failures/continuous_precharge.rst`). The channel residual, reset
settling, range change and device-voltage rows hold the read path and the sequencer's mode changes,
the three switch rows hold the flip-flop's overlap and edges at the switch gates, and the trim rows
hold the DAC and its search. The planted faults of the configurations are each caught by their rows
(a write pointer that wraps at seven, in `signoff/ringstore.toml`; swapped range inverters in
`signoff/isrc.toml`; crossed read selects in `signoff/readout.toml`; a mistyped column table in
`signoff/holdarray.toml`).

The device-voltage row has 4 mV to spare at ss_cold. The worst lv devices at every corner are now
the input inverters of RRST, REN, RSEL and CLR, whose gates are the pins: the bench's kit buffers
drive them up to 0.146 V past a rail. Inside the IP the worst are the RRST buffer's output in
`readout` (0.105 V past a rail at sf_cold_high) and a latch stack node of `rsff` (0.085 V below VSS
at ff_hot) (`doc/device_voltages.rst`, `doc/failures/holdarray_stack_node.rst`). The trim banks'
plate gates stay within 0.063 V of the rails (stack-node loads, `doc/failures/trimdac_stack_node.rst`).

VDD must be a quiet analog supply. The hold nodes are precharged to VDD and the read bus is reset
to VDD microseconds later, so a change of VDD between a write and its read goes straight into the
reading: 0.95 to 0.98 mV per mV, or 0.065 to 0.082 ns per mV in range 1 and 0.114 to 0.144 ns per
mV in range 2 over the five corners (the `supply` bench, run by `signoff sim` on commit 57ddd2d)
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
(3.0 to 3.6 V) with sg13_hv devices. The current source is built from 2 uA units, 14 of them (28 uA)
in range 1 and 8 (16 uA) in range 2. At tt the two ranges read 13.04 and 7.46 mV/ns at OUT (`whole`,
every leaf extracted, the clean-clone run above), 7 % under the design's 14.0 and 8.0 mV/ns at the
hold node times a read gain of 0.98, because the drawn hold wiring adds about 0.13 pF to each 2.0 pF
node. The hold capacitors are 1.94 pF of cap_cmim, 52 fF less than before the trim banks, which put
exactly that on each node, so the node and the slopes are where they were. The kit's capacitor
corners move both slopes by about 10 %. Above about 0.3 V of discharge, which only a window without
STOP reaches, the measure switch leaves saturation at the hot corners, and the model's compression
figure (`doc/model_records.rst`) gives the current it loses there.

![Transfer at tt](doc/transfer_tt.png)

The reset level is sampled while RRST still holds the read bus, 45 ns into each read slot, and the
line through each range's readings crosses zero interval at -4.36 mV in range 1 and -4.42 mV in
range 2 at tt, and -2.80 to -5.90 mV over the five corners (the intercept, from `whole`, with each
channel's trim offset taken off).

Each channel's pedestal trim DAC (`trimdac`, `xschem/trimdac.sch`) is a binary bank of 1, 2, 4, 8
and 16 units on the hold node, each unit three 1.15 um cap_cmim in series. A bit whose code is 1
pulls its plate from VDD to VSS a gate after the channel's precharge switch has turned off, which
takes the charge of one unit off the floating node, and returns it to VDD once the precharge is on
again. No switch touches the hold node, and at code 0 no plate moves. The plates take PRE_LATE, the
precharge driver's late inverter in `holdarray`, so they never race the switch. One code moves the
node by 0.410 mV at tt (0.367 to 0.454 mV over the corners, following VDD), the full code by 11.4 to
14.1 mV, and the DNL from the bit weights is at most 0.16 LSB (`trim` bench). The sequencer holds
the eight codes, loaded through a serial port, and moves a channel's code only while it precharges,
so a held result never moves (`doc/sequencer.rst`). A trim search under five mismatch samples at tt
(`trimsearch`) reads every channel at 5 ns, sets the codes and reads again: the spread falls from
0.73 to 1.06 mV (1.8 to 2.6 codes) to 0.21 to 0.33 mV (0.51 to 0.81 codes). How a back-end computes
its codes is in `doc/model.rst`.

![Trim DAC at tt](doc/trim_tt.png)

The sequencer (`rtl/sequencer.sv`, `doc/sequencer.rst`) writes one channel every 50 ns slot. A BX
strobe marks the clock edge that launches START and sets the slot counter, and a missing or
misplaced BX raises BX_ERROR and gives up its slot. CLR closes a window without STOP at
START + 22.5 ns (range 1) or + 37.5 ns (range 2). RANGE moves only while writing is stopped, and the
sequencer writes again two slots later. A read request stops writing and reads the finished
results from oldest to newest, each with its channel, BX number and range, and writing resumes at
the first slot edge after REN falls. Between readouts REN is low and RRST holds the read bus at
VDD. The `whole` bench runs the sequencer in Icarus through ngspice's d_cosim, with the clock, BX,
START, STOP and the trim port from the bench. It loads distinct codes into the eight channels
before it writes and a second set while range 2 writes, and takes each channel's code off its
reading with one step fitted to all sixteen readings, so the function and residual rows cover the
trimmed chain and the logic at every corner. The `continuous` bench takes its control lines from
the RTL too, without the co-simulation: `ringstore/schedule.py` runs the sequencer in Icarus on the
bench's inputs and turns each change in its log into a PWL edge 0.4 ns after its clock edge. It
runs the sequencer as on a wire that rarely sees a hit, so each channel is written one slot after
its previous result, mostly over range, was given up, and seven results are read back. The other
benches drive the control lines from `ringstore/schedule.py` in the sequencer's slots and order but
not on all of its edges: CLR is a 2 ns pulse where the RTL holds it high until shortly before the
next START, and WSEL rises and PRE falls a few nanoseconds away from the RTL's times, which is later
work. The sequencer's own bench (`seq`) replays random and directed sequences through an event
model of the core built on the numpy model, and an Icarus test checks that no output is unknown
after reset. The kit's stock OpenROAD flow places and routes it on sg13g2_stdcell at 5 ns (`flow/`,
`make flow`).

![OUT over the whole bench at tt](doc/whole_out_tt.png)

The figures are generated by `make plots` (`ringstore/plots.py`) from the `linearity`, `whole` and
`trim` runs at tt that `make signoff` leaves, here from the clean-clone run above.

The numpy model (`ringstore/model.py`, `doc/model.rst`) builds the transfer from block runs at each
corner (source current against hold voltage, hold capacitance, switching offset, read gain,
leakage, the first write after a range change, the trim step and .noise) and is compared with a short run of the
whole chain with every leaf extracted.
`make model-records` writes its transfer in 0.1 ns steps and the DNL at every corner to
`doc/model_records.rst`.

## Layout

`layout/isrc.py`, `layout/steer.py`, `layout/rsff.py`, `layout/holdarray.py`, `layout/readout.py`
and `layout/trimdac.py` draw the six leaf cells from the kit's PCells, and `make layout` writes them to
`build/gds/`. Each block has a configuration of its own (`signoff/BLOCK.toml`, kind analog) that
runs DRC, LVS and extraction and holds the rows that block moves most at tt, ss_cold and ff_hot,
with the other blocks as schematics: `isrc` the range change and the ratio of the two ranges,
`readout` the read settling and the read select, the others one row each. Three of them carry a
planted fault (the table of faults below). All six pass in the clean-clone run above. signoff's DRC runs the
kit's KLayout deck without its antenna rules, and its density rules only on cells marked dense,
which none of these is, so "DRC clean" here means clean in everything else.

| block | area (um2) | extracted wiring (fF) | rows at tt, ss_cold, ff_hot | fault |
|---|---|---|---|---|
| `isrc` | 2,393 | 171 | `range_change` 0.011, 0.010, 0.003 mV; `range_ratio` 1.748, 1.748, 1.746 | `range_polarity.patch`, caught by `range_ratio` |
| `steer` | 244 | 21 | `hold_crosstalk` 0.031, 0.026, 0.078 mV |  |
| `rsff` | 718 | 67 | `switch_overlap_min` 166, 253, 124 ps |  |
| `holdarray` | 73,576 | 3788 | `hold_crosstalk` 0.001, 0.000, 0.111 mV | `mirrored_column.patch`, caught by LVS |
| `readout` | 748 | 80 | `read_settling` 13.4, 15.3, 9.6 ns; `read_select` 0, 0, 0 | `crossed_rsel.patch`, caught by `read_select` |
| `trimdac` | 2,755 | 354 | `trim_dnl` 0.148, 0.141, 0.158 LSB |  |

The areas, wiring and rows are from the clean-clone run of commit 8dd763e above.

The six leaves add up to 80,434 um2 with one trim DAC, and 99,719 um2 with the eight the IP needs,
not counting the wiring between them. `holdarray` grew by 9.6 um of height for the eight shielded
PRE_LATE tracks that time the trim plates. The hold nodes carry
116.5 to 116.6 fF of extracted wiring inside `holdarray`, 0.16 fF apart, summed over every extracted
capacitor on each net by `python -m ringstore.netcap`; no hold node is coupled to another
(`doc/failures/holdarray_hold_taps.rst`), and inside `readout` each carries 0.40 fF with no coupling
to another hold node or to a control line. Inside `trimdac` the hold node carries 19.4 fF of
wiring, and the bank puts 52.7 fF on it in all, the amount the hold capacitors shrank by. Its
coupling to each plate line outside the MIMs is at most 0.045 fF (bit 4), about 2.8 aF for each of
its units, so it scales every bit alike.

![The six drawn leaves](doc/layout_core.png)

The picture is made by `make picture` (`layout/picture.py`, which needs a python with the klayout
module). The blocks are drawn apart, and the top level joining them is still the SPICE netlist
with estimated wire loads between blocks.

The crossings of the specification's ranges (slow and cold at high supply, fast and hot at low
supply, and the passives against the transistors) are run by `make crossings` outside CI and
recorded in `doc/crossings.rst`. They were run before the sequencer joined the `whole` bench and
have not been run again since.

## Planted faults

Each fault is a patch that a test applies to a copy of the project. signoff applies the first four
and runs the check named, and `tests/test_seq.py` applies the last four to a copy of the RTL and
runs the `seq` cases that catch them.

| patch | slip | caught by |
|---|---|---|
| `tests/faults/crossed_rsel.patch` | two read-select inputs crossed in `readout`, in the schematic and the layout | `read_select` (`settle`, `signoff/readout.toml`) |
| `tests/faults/range_polarity.patch` | the range inverters of `isrc` swapped, in the schematic and the layout, so range 1 runs on 8 units and range 2 on 14; the model's range-2 slope moves with the transistors' (`doc/model.rst`) | `range_ratio` (`rangestep`, `signoff/isrc.toml`) |
| `tests/faults/pointer_wraps_at_seven.patch` | the sequencer's write pointer wraps after channel 6 | `sequencer_bench` (`seq`) |
| `tests/faults/mirrored_column.patch` | one channel number typed twice in the hold array's column table, so one channel gets three columns and another one | LVS of `signoff/holdarray.toml` |
| `tests/faults/range_at_reset.patch` | the sequencer writes at the first slot edge after reset, where it should take RANGE | `seq` case `range_reset` |
| `tests/faults/no_missing_bx.patch` | a BX that never comes is not flagged | `seq` cases `bx_drop_one`, `bx_drop_two` |
| `tests/faults/resume_late.patch` | writing resumes one slot late after a readout | `seq` cases `readout_resume`, `readout_run_low` |
| `tests/faults/trim_to_held_channel.patch` | a completed trim load reaches a channel whatever its PRE, so a held result moves | `seq` cases `trim_writing`, `trim_readout` |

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
| `xschem/` | the six leaf cells |
| `layout/` | the KLayout scripts of the six leaf cells, and the layout picture |
| `spice/ringstore.spice` | the top level, with estimated wire loads on the nets between blocks |
| `rtl/sequencer.sv` | the write-pointer and readout sequencer |
| `benches/` | ngspice testbenches, one for each row of the specification and of the trim DAC, the supply-sensitivity and leakage runs, and the shared fixture; `benches/cosim/` joins the sequencer to `whole`, `benches/model/` holds the model's block runs, `benches/search/` the trim search's pass, `benches/seq/` the sequencer's Icarus benches |
| `flow/` | the sequencer's OpenROAD configuration, constraints and timing script |
| `ringstore/` | control sequences of the benches, the measurement code that turns a run into figures, the model and its bench, the trim search, the sequencer's checker, the flow script, and the net capacitance report |
| `tests/` | pytest tests of the measurement code, report excerpts in `tests/cases/`, and the planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations (the whole converter and each drawn block), the locked limits and the pending list |
| `crossings/` | the configuration of the crossings run, which CI does not run |
| `doc/` | the datasheet, the design review table, the sequencer and the model, the leakage, device-voltage, supply and crossings runs, notes on design failures, and the records of rows out of reach (`doc/attempts/`) |
