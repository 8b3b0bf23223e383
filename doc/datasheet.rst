ringstore datasheet
===================

ringstore is a time-to-voltage converter with an eight-deep analog memory, built as hard IP in IHP
SG13G2 for the readout chip of a wire drift chamber. For every bunch crossing it converts the interval
between the START edge (the crossing) and the STOP edge (the wire's discriminator) into a discharge
of one of eight 2 pF hold capacitors, and keeps the result until the chip reads it out through a
source follower into a 2 pF pad load. Two ranges are available: 5 to 20 ns and 5 to 35 ns, each
with about 0.28 V of discharge at full scale.

A cascoded current source never turns off. A saturated differential switch pair steers its current
either into a dump path or into the selected hold capacitor, which was precharged to VDD. An
edge-triggered RS flip-flop drives the pair with overlapping complementary outputs, so the common
source node barely moves when the current changes branch (Stevens, "Design and Implementation of a
Time-to-Voltage Converter/Analog Memory for Colliding Beam Detectors", sections 2.1 to 2.4). The
measure side of the pair is eight transistors, one per capacitor, and the flip-flop's output reaches
only the selected one (section 3.1 of the same thesis). A synthesised sequencer writes the capacitors
in round-robin order and reads them back on request. Each channel has a 5-bit capacitive pedestal
trim DAC, whose code the sequencer holds, so the eight channels' pedestals can be brought together
within one code.

Block diagram
-------------

::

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

     8 x trimdac: 1+2+4+8+16 units from h_k to plates on VDD/VSS, timed by PRE_LATE_k  <-- TRIMk[4:0]

     CLK BX RUN RANGE_SEL READ_REQ --> sequencer --> RANGE CLR PRE WSEL RSEL RRST REN TRIM0..TRIM7
     TRIM_RST_N TRIM_LOAD TRIM_DATA              --> READ_CH READ_BX READ_RANGE SAMPLE_RESET SAMPLE_SIGNAL BUSY BX_ERROR
                                                 --> TRIM_OUT

The analog core (``isrc``, ``steer``, ``rsff``, ``holdarray``, ``readout`` and eight ``trimdac``) is
delivered with the sequencer (``rtl/sequencer.sv``), which is synthesised on sg13g2_stdcell and
placed beside it, and runs from the chip's digital supply, not from VDD. The chip around the IP
supplies the 200 MHz clock, the BX strobe, START, STOP and the reference current, and samples OUT
with its own ADC at the sequencer's strobes.

Pins
----

Analog core:

.. list-table::
   :header-rows: 1

   * - pin
     - type
     - function
   * - VDD, VSS
     - supply
     - analog core supply (1.08 to 1.32 V) and ground
   * - VDDR
     - supply
     - read-buffer supply (3.0 to 3.6 V)
   * - IREF
     - analog in
     - 10 uA reference current, sunk by the IP from VDD
   * - RANGE
     - digital in
     - low selects range 1 (5 to 20 ns), high selects range 2 (5 to 35 ns)
   * - START, STOP
     - digital in
     - rising edges open and close the interval
   * - CLR
     - digital in
     - high holds the flip-flop's q low, which closes a window that saw no STOP
   * - PRE[7:0]
     - digital in
     - high precharges hold node k to VDD
   * - WSEL[7:0]
     - digital in
     - high lets q reach the measure switch of channel k
   * - RSEL[7:0]
     - digital in
     - high connects hold node k to the read bus
   * - RRST
     - digital in
     - high holds the read bus at VDD; the sequencer keeps it high whenever no read slot runs
   * - REN
     - digital in
     - high biases the buffer; low turns it off and pulls OUT low
   * - OUT
     - analog out
     - buffer output, into a 2 pF pad load
   * - TRIM0[4:0] to TRIM7[4:0]
     - digital in
     - channel k's pedestal trim code; it must change only while PRE_k is high, as the sequencer
       changes it

Digital inputs swing from VSS to VDD. Each block buffers them with a local inverter. In normal use
every digital input except START and STOP comes from the sequencer.

Sequencer:

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - function
   * - CLK
     - in
     - 200 MHz clock, locked to the bunch crossing
   * - RST_N
     - in
     - asynchronous reset, active low, released through two flip-flops
   * - BX
     - in
     - one period high, sampled at the clock edge that launches START
   * - RUN
     - in
     - high lets the converter write one channel a slot
   * - RANGE_SEL
     - in
     - the range wanted, passed to RANGE at a slot edge while writing is stopped and no readout
       runs; the next write comes two slots later
   * - READ_REQ
     - in
     - a level: finish the slot, stop writing, read every finished result, resume
   * - RANGE, CLR, PRE[7:0], WSEL[7:0], RSEL[7:0], RRST, REN
     - out
     - the core's control lines
   * - READ_CH[2:0], READ_BX[11:0], READ_RANGE
     - out
     - the channel on OUT, the BX number and the range latched when it was written
   * - SAMPLE_RESET, SAMPLE_SIGNAL
     - out
     - ADC strobes; OUT is sampled at their rising edges, and the reading is the reset sample
       minus the signal sample
   * - BUSY
     - out
     - high from a read request until the first slot edge after REN falls
   * - BX_ERROR
     - out
     - one period high after a BX at a wrong phase or where one was due and none came
   * - TRIM_RST_N
     - in
     - asynchronous reset of the trim codes, active low, for the chip's power-on reset; RST_N
       leaves the codes alone
   * - TRIM_LOAD, TRIM_DATA
     - in
     - serial load of the eight codes, one bit at each rising edge with TRIM_LOAD high, 40 bits,
       channel 7's bit 4 first and channel 0's bit 0 last
   * - TRIM_OUT
     - out
     - the chain's last bit, which returns the previous load during a load
   * - TRIM0[4:0] to TRIM7[4:0]
     - out
     - the codes; channel k takes a completed load only at an edge where PRE_k is high before and
       after it

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - quantity
     - min
     - typical
     - max
   * - VDD (core, sg13_lv)
     - 1.08 V
     - 1.20 V
     - 1.32 V
   * - VDDR (read buffer, sg13_hv)
     - 3.0 V
     - 3.3 V
     - 3.6 V
   * - junction temperature
     - -40 C
     - 27 C
     - 125 C
   * - IREF
     -
     - 10 uA
     -
   * - CLK frequency
     -
     - 200 MHz
     -
   * - load on OUT
     -
     - 2 pF
     -

VDD must be a quiet analog supply. The hold capacitors are precharged to VDD and the read bus is
reset to VDD microseconds later, so a change of VDD between a write and its read goes into the
reading at 0.95 to 0.98 mV per mV (``doc/supply.rst``).

Timing
------

A write slot is ten clock periods (50 ns). The clock edge that samples BX launches START, and we
count the edges of a slot from it. At edge -1 the sequencer moves WSEL to the next channel in
round-robin order, drops that channel's PRE and raises the PRE of the channel after it. CLR falls
half a period before START and rises 22.5 ns (range 1) or 37.5 ns (range 2) after it, so a window
without STOP ends there and reads as over range (about 0.31 V of discharge). STOP must come at
least 2.5 ns before CLR, which the ranges' 20 ns and 35 ns leave with margin.

::

   edge        -1  0   1   2   3   4   5   6   7   8   9   10
   CLK       \_/‾\_/‾\_/‾\_/‾\_/‾\_/‾\_/‾\_/‾\_/‾\_/‾\_/‾\_/‾
   BX        ___/‾‾‾\___________________________________/‾‾‾‾
   START     ______/‾\_______________________________________
   STOP      ________________/\______________________________
   CLR r1    ‾‾‾‾\___________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\___
   CLR r2    ‾‾‾‾\_______________________________/‾‾‾‾‾‾‾\___
   WSEL k    __/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_____
   PRE k     ‾‾\_____________________________________________
   PRE k+1   __/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_____

In continuous writing the memory holds the seven latest results and the one in progress, because a
channel is precharged for the whole slot before its write. On a wire most windows end over range,
so most channels are written one slot after a given-up result of about 0.3 V. One slot restores
the node to within 2.15 mV of VDD with slow devices at 125 C and 1.08 V, the worst case, and within
0.26 to 0.99 mV elsewhere at 125 C and 1.08 V (``continuous`` bench, extracted, the clean-clone
run of commit 8dd763e); the two continuous-writing rows below hold the linearity limits in that
running state. A read request (or RUN low) stops writing
at the next edge -1. REN then rises onto a bus that RRST holds at VDD, and 20 periods later the reads
begin, oldest result first, one read slot of 22 periods (110 ns) each:

::

   period        0   2   4   6   8   10  12  14  16  18  20  22
   RRST      ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_______________________/‾‾‾
   SAMPLE_R  ______________________/‾\___________________________
   RSEL k    __________________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_____
   SAMPLE_S  ____________________________________________/‾\_____
   PRE k     ________________________________________________/‾‾‾

The reset level is sampled 45 ns into the slot while RRST still holds the bus, RRST lets go one
period later, RSEL_k connects the hold node one period after that, and the signal is sampled one
period before RSEL_k falls. The ADC takes both samples at the strobes' rising edges. A read is
destructive, so each result is read exactly once, and the channel is precharged right after its
read. REN falls two periods after the last RSEL, with RRST back on the bus, so REN never moves while
the bus floats. A readout of seven results keeps REN high for 175 periods (0.875 us), and writing
resumes at the first edge -1 after REN falls, on the channel after the newest result. The full rules
and the sequencer's bench are in ``doc/sequencer.rst``.

A trim load shifts 40 bits in on TRIM_DATA over 40 edges with TRIM_LOAD high, and the old codes come
out on TRIM_OUT. The load takes effect only once TRIM_LOAD is low again: each channel then takes its
new code at its next precharge, at an edge where its PRE is high before and after, so a channel that
holds a result keeps its code until the result is read or given up. In continuous writing every
channel has its new code within eight slots. A bit whose code is 1 pulls its plate to VSS a gate
after the channel's precharge switch turns off, and returns it to VDD once the precharge is on
again. With the full code the hold node is within 0.002 mV of its final level 3 ns after PRE falls
at tt, and within 0.17 mV at ss_cold, the slowest corner (``trim`` bench, against code 0).

Electrical characteristics
--------------------------

The reading is the reset sample minus the signal sample at OUT. Every figure below comes from
ngspice runs in which all six leaves (``isrc``, ``steer``, ``rsff``, ``holdarray``, ``readout`` and
the eight ``trimdac``) are their extracted layouts (capacitance only) and the top level joining them is the
SPICE netlist with estimated wire loads, or, where marked "model", from ``ringstore/model.py``
built from block runs at the same corner. The runs are ``.ci/run`` on a clean clone of commit
8dd763e (``signoff run signoff/ringstore.toml``) and, where named, ``signoff sim`` on commit
57ddd2d, whose circuits differ from today's in the hold capacitors, which the trim DAC shrank, and
the precharge pair, which commit 0353368 shortened. The slopes and intercepts come from the
``whole`` bench's fit over its eight channels in each range. Corners are named as in the table
below; the continuous-writing rows run each corner's devices and passives at 125 C and 1.08 V.

.. list-table::
   :header-rows: 1

   * - corner
     - devices
     - VDD, VDDR
     - temperature
     - passives
   * - tt
     - tt
     - 1.20 V, 3.3 V
     - 27 C
     - typical
   * - ss_cold
     - ss
     - 1.08 V, 3.0 V
     - -40 C
     - wcs
   * - ff_hot
     - ff
     - 1.32 V, 3.6 V
     - 125 C
     - bcs
   * - fs_hot_low
     - fs
     - 1.08 V, 3.0 V
     - 125 C
     - bcs
   * - sf_cold_high
     - sf
     - 1.32 V, 3.6 V
     - -40 C
     - wcs

.. list-table::
   :header-rows: 1

   * - characteristic
     - limit
     - tt
     - ss_cold
     - ff_hot
     - fs_hot_low
     - sf_cold_high
     - source
   * - channels read back within 0.5 ns of their range's line, 8 a range, with the sequencer
     - 16
     - 16
     - 16
     - 16
     - 16
     - 16
     - extracted, ``whole``
   * - slope at OUT, range 1 (mV/ns)
     -
     - 13.04
     - 11.86
     - 14.60
     - 14.39
     - 11.98
     - extracted, ``whole``
   * - slope at OUT, range 2 (mV/ns)
     -
     - 7.46
     - 6.79
     - 8.35
     - 8.24
     - 6.85
     - extracted, ``whole``
   * - intercept, range 1 (mV)
     -
     - -4.36
     - -2.80
     - -5.90
     - -3.95
     - -4.80
     - extracted, ``whole``
   * - intercept, range 2 (mV)
     -
     - -4.42
     - -3.09
     - -5.80
     - -4.04
     - -4.86
     - extracted, ``whole``
   * - largest distance of a reading from its range's line (ns)
     - 0.05 (own)
     - 0.009
     - 0.016
     - 0.033
     - 0.010
     - 0.007
     - extracted, ``whole``
   * - deviation from the best-fit line, range 1, 5 to 20 ns (ns)
     - 0.25
     - 0.001
     - 0.011
     - 0.001
     - 0.004
     - 0.001
     - extracted, ``linearity``
   * - deviation from the best-fit line, range 2, 5 to 35 ns (ns)
     - 0.35
     - 0.003
     - 0.002
     - 0.015
     - 0.005
     - 0.002
     - extracted, ``linearity``
   * - the same in continuous writing, range 1, each channel written one slot after a given-up result, each process at 125 C and 1.08 V (ns)
     - 0.25 (own)
     - 0.041
     - 0.106
     - 0.015
     - 0.030
     - 0.051
     - extracted, ``continuous``
   * - the same, range 2 (ns)
     - 0.35 (own)
     - 0.079
     - 0.195
     - 0.046
     - 0.057
     - 0.101
     - extracted, ``continuous``
   * - gain spread over the eight channels at 18 ns, 10 mismatch samples (%)
     - 1
     - 0.29 to 0.42
     -
     -
     -
     -
     - extracted, ``spread``
   * - change of a reading between the two read orders, 10 mismatch samples (mV)
     - 0.1 (own)
     - 0.022 to 0.051
     -
     -
     -
     -
     - extracted, ``spread``
   * - droop of a held channel in 5 us at 125 C (mV)
     - 10
     - 2.00
     - 0.35
     - 6.78
     - 1.10
     - 3.19
     - extracted, ``droop``
   * - change of a held channel while the other seven are written (mV)
     - 2
     - 0.027
     - 0.023
     - 0.077
     - 0.006
     - 0.023
     - extracted, ``xtalk``
   * - read settling into 2 pF to 1 mV (ns)
     - 50
     - 12.8
     - 14.8
     - 10.2
     - 19.2
     - 8.1
     - extracted, ``settle``
   * - movement of OUT over the 2 ns before a reset strobe (mV)
     - 0.05 (own)
     - 0.0001
     - 0.0001
     - 0.0011
     - 0.0016
     - 0.0000
     - extracted, ``whole``
   * - first write after a range change against a settled one, at the hold node (mV)
     - 0.1 (own)
     - 0.004
     - 0.013
     - 0.004
     - 0.022
     - 0.000
     - extracted, ``rangestep``
   * - power of the analog core from VDD and VDDR, range 1, a measurement every 50 ns, buffer on (the
       sequencer, on its own supply, not counted) (mW)
     - 0.7
     - 0.556
     -
     -
     -
     -
     - extracted, ``power``
   * - timing noise, worse range (ns rms)
     - 0.1 (stretch)
     - 0.060
     - 0.057
     - 0.062
     - 0.068
     - 0.053
     - extracted, ``noise`` (.noise estimate)
   * - model slope against the transistors, worse range (%)
     - 1
     - 0.04
     - 0.03
     - 0.04
     - 0.07
     - 0.03
     - model and extracted, ``model``
   * - largest voltage across an lv device, less VDD (V)
     - 0.15 (own)
     - 0.121
     - 0.146
     - 0.111
     - 0.102
     - 0.141
     - extracted, ``whole``
   * - switch gates both high at a change, shortest (ps)
     - 50 min (own)
     - 150
     - 232
     - 110
     - 182
     - 123
     - extracted, ``overlap``
   * - switch gates both high at a change, longest (ps)
     - 300 (own)
     - 173
     - 262
     - 133
     - 210
     - 143
     - extracted, ``overlap``
   * - slowest 10 to 90 % edge at a switch gate (ps)
     - 150 (own)
     - 79
     - 111
     - 62
     - 108
     - 58
     - extracted, ``overlap``
   * - step of one trim code at the hold node (mV)
     - 0.37 to 0.45 (own, open)
     - 0.410
     - 0.367
     - 0.454
     - 0.372
     - 0.448
     - extracted, ``trim``
   * - step of the full trim code at the hold node (mV)
     - 11 min (own)
     - 12.72
     - 11.37
     - 14.09
     - 11.54
     - 13.89
     - extracted, ``trim``
   * - trim DNL from the bit weights (LSB)
     - 0.5 (own)
     - 0.15
     - 0.14
     - 0.16
     - 0.16
     - 0.14
     - extracted, ``trim``
   * - change of a held node while another channel steps the full trim code (mV)
     - 0.05 (own)
     - 0.0007
     - 0.0007
     - 0.0007
     - 0.0007
     - 0.0007
     - extracted, ``trim``
   * - trim step at OUT, fitted over the sixteen readings with codes loaded (mV)
     -
     - 0.401
     - 0.360
     - 0.440
     - 0.362
     - 0.439
     - extracted, ``whole``
   * - spread of the eight readings at 5 ns before the trim search, 5 mismatch samples (mV)
     -
     - 0.73 to 1.06
     -
     -
     -
     -
     - extracted, ``trimsearch``
   * - the same after the search (codes)
     - 1 (own)
     - 0.51 to 0.81
     -
     -
     -
     -
     - extracted, ``trimsearch``

The rows marked "own" are the project's own (``signoff/ringstore.toml``), not the specification's.
The timing noise is an estimate from .noise (source and switch noise integrated over the interval,
kT/C, and the follower in both samples of a reading), because ngspice's devices are silent in
transient.

The intercept is where the line through a range's eight readings crosses zero interval. It is the
reading at zero interval, the switching offset and the precharge's turn-off step together, and a
back-end subtracts it with the slope. It is a few millivolts negative at every corner, the same in
both ranges within 0.3 mV. The reset level is sampled while RRST still holds the read bus, so no
ramp of OUT enters it.

The supply sensitivity is 0.95 to 0.98 mV per mV of VDD change between a write and its read, which
through the slope at OUT is 0.065 to 0.082 ns per mV in range 1 and 0.114 to 0.144 ns per mV in range 2
(``supply`` bench, ``doc/supply.rst``).

Transfer and DNL
----------------

The model gives the transfer in 0.1 ns steps over both ranges. At tt the slopes are 13.05 mV/ns
(range 1) and 7.46 mV/ns (range 2) at OUT, the largest deviation from the line is 1.4 ps and
3.9 ps, and the DNL is under 0.001 LSB of 0.1 ns. The model's switching offset, the time by which
the switch pair shortens the window, is -19 ps and -17 ps; the measured intercept above holds the
pedestal and the read offset besides. These are the model's figures from ``make model-records`` on
commit b79cecf (the circuits of 57ddd2d), and the records of every corner are in
``doc/model_records.rst``.

.. image:: model_transfer.png

.. image:: model_dnl.png

The model has no mismatch, so its channels differ only by their extracted wiring. The gain spread
under mismatch is the ``spread`` figure above.

Layout and area
---------------

All six leaves are drawn by KLayout scripts from the kit's PCells: the source units in one
common-centroid row, the nine switches in one row with the dump switch in the middle, the
flip-flop as two mirrored halves so Q and QB see the same wiring, the 32 capacitor units in two rows
of 16 with mirrored column pairs that take channels 0, 2, 4, 6, 7, 5, 3, 1 from the outside in and
a ring of dummies, the eight read-select slices on a shielded bus with the hv follower and its
bias behind a guard ring, and the trim bank's 31 MIM strings in two point-mirrored rows of 16 with a
dummy column at each end, bit 4 on one colour of a checkerboard and the other bits on the other,
and every plate line between VSS lines under a VSS plane. Each block is DRC clean and LVS matched (``signoff run
signoff/BLOCK.toml``). signoff's DRC runs the kit's KLayout deck without its antenna rules, and its
density rules only on cells marked dense, which none of these is. The top level joining the blocks
is still the SPICE netlist, so the area of the whole IP, with the wiring between blocks, is not
known yet.

.. list-table::
   :header-rows: 1

   * - block
     - area (um2)
     - extracted wiring (fF)
     - drawn as
   * - ``isrc``
     - 2,393
     - 171
     - 14 source units and the range leg in one common-centroid row, cascodes and mirrors beside it
   * - ``steer``
     - 244
     - 21
     - the nine switches in one row, the dump switch in the middle
   * - ``rsff``
     - 718
     - 67
     - two mirrored halves, Q and QB on equal wires
   * - ``holdarray``
     - 73,576
     - 3788
     - 32 capacitor units in mirrored column pairs within a dummy ring, ten slices along one edge
   * - ``readout``
     - 748
     - 80
     - eight select slices on a shielded bus, the hv follower and its bias behind a guard ring
   * - ``trimdac``
     - 2,755
     - 354
     - 31 MIM strings of three in common centroid between shielded plate lines, the plate gates below
   * - the leaves, eight ``trimdac``
     - 99,719
     -
     - without the wiring between blocks

From ``signoff run signoff/BLOCK.toml`` in the clean-clone run of commit 8dd763e.

.. image:: layout_core.png

.. image:: sequencer_layout.png

The pictures are made by ``make picture`` from the GDS of the six leaves and by ``make
flow-picture`` from the sequencer's routed GDS, which ``make flow`` writes to ``build/flow``.

The sequencer, with its trim registers, meets timing at 200 MHz with a 5 % derate: 0.354 ns of
setup slack at the slow corner (1.08 V, 125 C) and 0.073 ns of hold slack at the fast corner
(1.32 V, -40 C), routed with no violation (``flow`` bench, the clean-clone run of commit
8dd763e). On the chip's digital supply it draws 5.2 mW at the slow corner and 7.9 mW at the fast
corner, a third of it in the clock tree: the stock flow's power report of the routed sequencer at
OpenSTA's default switching activity, an estimate and not a simulation (``6_finish.rpt`` of the
``flow`` bench, the clean-clone run of commit a6cbefc).
