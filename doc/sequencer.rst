Sequencer
=========

The sequencer (``rtl/sequencer.sv``) drives every control line of the converter from a 200 MHz
clock locked to the bunch crossing. A slot of ten clock periods writes one channel, and the channels
are written in round-robin order. On request, writing stops and a readout reads the finished
results from oldest to newest. The sequencer also holds each channel's pedestal trim code. It is
synthesisable SystemVerilog for sg13g2_stdcell, on the chip's digital supply, apart from VDD, which
must stay a quiet analog supply. Every control line changes on a rising clock edge, except CLR,
which comes from a falling-edge flip-flop.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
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
     - one period high, sampled at the edge that launches START
   * - RUN
     - in
     - high lets the converter write one channel a slot
   * - RANGE_SEL
     - in
     - the range wanted, passed to RANGE at an edge -1 that starts no write, outside a readout
   * - READ_REQ
     - in
     - a level: finish the slot, stop writing, read every finished result, resume
   * - TRIM_RST_N
     - in
     - asynchronous reset of the trim registers, active low (the chip's power-on reset)
   * - TRIM_LOAD, TRIM_DATA
     - in
     - serial load of the trim codes, one bit at each rising edge that samples TRIM_LOAD high
   * - RANGE, CLR
     - out
     - range leg and window clear of the converter
   * - PRE[7:0], WSEL[7:0]
     - out
     - precharge and write select of each channel
   * - RSEL[7:0], RRST, REN
     - out
     - read select, read-bus reset (high whenever no read slot runs) and buffer enable
   * - READ_CH[2:0], READ_BX[11:0], READ_RANGE
     - out
     - the channel on OUT, its BX number and the range it was written in
   * - SAMPLE_RESET, SAMPLE_SIGNAL
     - out
     - strobes for the ADC, which samples OUT at their rising edges
   * - BUSY
     - out
     - high from a read request until the first edge -1 after REN falls
   * - BX_ERROR
     - out
     - one period high after a BX at a wrong phase, or after an edge where a BX was due and none came
   * - TRIM0[4:0] to TRIM7[4:0]
     - out
     - the trim code of each channel, changed only while its PRE is high
   * - TRIM_OUT
     - out
     - the last bit of the trim chain, which returns the previous load during a load

Write slot
----------

We number the clock edges of a slot from the edge that samples BX, which is edge 0. START follows
that edge by less than 1 ns. The diagram shows channel k written in range 1 or range 2 with a STOP
12 ns after START, while the slot before wrote channel k-1 and the slot after writes channel k+1.
One character is 1.25 ns.

::

   edge        -1  0   1   2   3   4   5   6   7   8   9   10
   CLK       \_/‾\_/‾\_/‾\_/‾\_/‾\_/‾\_/‾\_/‾\_/‾\_/‾\_/‾\_/‾
   BX        ___/‾‾‾\___________________________________/‾‾‾‾
   START     ______/‾\_______________________________________
   STOP      ________________/\______________________________
   CLR r1    ‾‾‾‾\___________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\___
   CLR r2    ‾‾‾‾\_______________________________/‾‾‾‾‾‾‾\___
   q         ______/‾‾‾‾‾‾‾‾‾\_______________________________
   WSEL k-1  ‾‾\_____________________________________________
   WSEL k    __/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_____
   WSEL k+1  __________________________________________/‾‾‾‾‾
   PRE k     ‾‾\_____________________________________________
   PRE k+1   __/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_____
   PRE k+2   __________________________________________/‾‾‾‾‾

.. list-table::
   :header-rows: 1

   * - edge
     - time from START
     - change
   * - -1
     - -5 ns
     - WSEL moves from k-1 to k while CLR is high, PRE_k falls, PRE_k+1 rises, and the BX number
       and range of channel k are latched
   * - -0.5
     - -2.5 ns
     - CLR falls
   * - 4.5
     - +22.5 ns
     - CLR rises in range 1
   * - 7.5
     - +37.5 ns
     - CLR rises in range 2
   * - 9
     - +45 ns
     - edge -1 of the next slot

A window without STOP is closed by CLR, which leaves about 0.31 V of discharge in either range and
reads as over range. WSEL moves only while CLR is high, and exactly one WSEL is high while CLR is
low. PRE_k+1 rises one slot before channel k+1 is written, so every channel is precharged for a
whole slot before its write. In continuous writing this gives up the oldest result, and the memory
holds the seven latest results when writing stops.

PRE is the complement of the set of held channels, so a channel that holds a result waiting to be
read is never precharged.

Readout
-------

READ_REQ is a level. BUSY rises at the first edge that samples it, the slot in progress finishes,
and writing stops at the next edge -1, where REN rises. RRST is already high there, since it is
high whenever no read slot runs, so the buffer comes up onto a bus held at VDD. Twenty periods
later the first read slot begins. Each read slot lasts 22 periods and reads one channel. The slots
follow each other from the oldest result to the newest, and READ_CH, READ_BX and READ_RANGE change
at the edge that starts a slot. One character is 2.5 ns below, and periods are counted from that
edge. The drawing shows the last read of a readout.

::

   period        0   2   4   6   8   10  12  14  16  18  20  22  24
   REN       ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_____
   RRST      ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_______________________/‾‾‾‾‾‾‾
   SAMPLE_R  ______________________/‾\_______________________________
   RSEL k    __________________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_________
   SAMPLE_S  ____________________________________________/‾\_________
   PRE k     ________________________________________________/‾‾‾‾‾‾‾

.. list-table::
   :header-rows: 1

   * - period
     - change
   * - 0
     - the read tags show channel k, with RRST already high
   * - 9
     - SAMPLE_RESET rises for one period, 45 ns after RRST took the bus, when OUT is within 0.1 mV
       of the reset level even after a full-scale or over-range read
   * - 10
     - RRST falls
   * - 11
     - RSEL_k rises
   * - 20
     - SAMPLE_SIGNAL rises for one period
   * - 21
     - RSEL_k falls
   * - 22
     - PRE_k and RRST rise, and the next read slot starts here
   * - 23
     - REN falls, after the last read only

The reset level is sampled while RRST still holds the bus. Once released, the bus floats under the
follower's gate: the reset switch's turn-off charge kicks it, the follower's gate capacitance
bootstraps the kick, and OUT creeps for tens of nanoseconds (``doc/failures/reset_sample.rst``).
Sampled one edge before the release, the reset level is flat, and what the kick leaves on the bus is
shared into the 2 pF hold node when RSEL closes.

The read-slot edges are localparams of ``rtl/sequencer.sv``, and ``ringstore/seqcheck.py`` holds
the same numbers, from which the checker and the bench take all their read-side timing. A change
of the slot is made in both files.

Each strobe rises one edge clear of every switch edge, and the ADC samples OUT at that rising edge.
A strobe falls with the next switch edge, which does not matter to the ADC. RRST and RSEL are never
high together, and
RSEL is never high across an edge of REN. RRST rises one edge after RSEL falls, so the bus reset and
a hold node are never connected, and REN falls one edge after that, two after the last RSEL falls.
REN therefore never moves while the bus floats. When it did, OUT pulled low by the idle buffer
dragged the floating bus below ground through the follower's gate capacitance, and the next REN
rise kicked it above VDD and disturbed every held node. A read is destructive, so each result is
read exactly once. REN stays high for 20 + 22n + 1 periods for n results, 175 periods (0.875 us)
for seven.

BUSY falls at the first edge -1 after REN falls, whether or not RUN is high. If RUN is high,
writing resumes at that same edge on the channel after the newest write. That channel has been
precharged since the newest write began, which is at least a whole slot. If RUN is low, BUSY still
falls there and writing waits for RUN. If READ_REQ is still high when BUSY falls, BUSY rises again
at the next edge, so the sequencer writes one slot between readouts. A request with no result to
read is served without REN, and BUSY falls at the second edge -1 after it.

RUN low stops writing as a request does. From the next edge -1, CLR stays high and no PRE is
raised until writing resumes.

Range
-----

RANGE switches the range leg of ``isrc``, which disturbs the current source for tens of nanoseconds
and also biases the read follower. RANGE therefore takes RANGE_SEL only at an edge -1 that starts no
write and is outside a readout (the edge where REN rises counts as outside), and the next edge -1
starts no write either, so the first write after a change comes two slots later, 105 ns after
RANGE moved. One slot was not enough: at ff_hot the first write 55 ns after the leg turned on read
0.10 mV more than a settled one, against 0.003 mV two slots after it (``rangestep`` bench). Each
write keeps the range it was started with, which READ_RANGE returns.

After reset, RANGE takes RANGE_SEL at the first edge -1, and neither that edge nor the next starts
a write, so the first write comes two slots later. With RANGE_SEL high through reset, the first write
is therefore already in range 2. Later changes need an edge -1 without a write, so with RUN high and
no request RANGE_SEL is passed on at the next readout or RUN-low slot, and the sequencer then waits
one more slot whatever RUN does.

Pedestal trim
-------------

The trim codes of the eight DAC banks sit in eight 5-bit registers, driven out on TRIM0 to TRIM7.
They are loaded through a 40-bit chain on CLK. At every rising edge that samples TRIM_LOAD high, the
chain shifts up by one place and takes TRIM_DATA at its bottom, and its top bit is TRIM_OUT. A load
therefore lasts 40 edges and sends the word {TRIM7, TRIM6, ..., TRIM0} MSB first, so bit 4 of
channel 7 goes first and bit 0 of channel 0 last. For example, the codes 1, 2, 4, 8, 16, 31, 0 and
21 on channels 0 to 7 are sent as the following bits, channel 7 on the left.

::

   10101 00000 11111 10000 01000 00100 00010 00001

``ringstore.seqcheck.trim_stream`` gives these bits for a list of eight codes. The old contents of
the chain leave on TRIM_OUT in the order in which they were loaded, so a load reads back the one
before it. TRIM_OUT always shows the bit that the next load edge shifts out.

Shifting never moves a code. The edge that samples TRIM_LOAD low after it was high ends the load
and marks every channel pending. Channel k takes its five bits from the chain at the first later
edge where it is pending, TRIM_LOAD is low, and PRE_k is high both before and after the edge, and
that clears its pending flag. PRE_k after the edge is known in the same cycle, because only a write
starting on channel k lowers it. A code therefore never lands on the edge where PRE_k falls, and a
channel that holds a result keeps its code until the result has been read or given up, whether
writing runs or not. In continuous writing, channel k+1 takes its code during the slot of channel k,
so a load reaches every channel within eight slots of its end. With writing stopped and nothing
held, every PRE is high and all channels take their codes one edge after the load ends. A channel
still pending when the next load starts waits for that load and takes its code instead, so no
channel ever sees a half-shifted code.

TRIM_RST_N, the chip's power-on reset, clears the chain, the codes and the pending flags at once.
Code 0 is the reset value, and it moves no plate. RST_N leaves the trim registers alone, so a short
reset keeps the codes and a load under way goes on shifting through it. Every PRE is high during
RST_N, so a pending channel takes its code then. While TRIM_LOAD is low each trim flip-flop holds its
reset value after TRIM_RST_N, so the release needs no synchroniser if no load runs at that time.

Reset and BX
------------

After reset every PRE is high, WSEL and RSEL are low, CLR and RRST are high, REN is low, the write
pointer is at channel 0 and the BX count is zero. The logic acts from the third rising edge after
RST_N goes high. The first BX after that locks the slot counter and is BX number 1, and READ_BX
counts modulo 4096. The first edge -1 after that BX takes RANGE, the next waits, and writing
starts at the one after. The first write is therefore at least 31 periods after RST_N goes high, and
a reset pulse shorter than a slot still leaves channel 0 a whole slot of precharge.

A BX that comes other than a multiple of ten periods after the previous one raises BX_ERROR for one
period and re-phases the slot counter. The write of the slot in progress is given up. Its PRE rises
at once and CLR rises at the next falling edge. A stray BX between two regular ones costs two slots,
because the write in progress is given up and the next regular BX is itself at a wrong phase, so the
slot it launches is not written.

A locked slot counter that sees no BX at the edge where one is due raises BX_ERROR for one period,
gives up the write of that slot in the same way, and still counts the crossing. A dropped BX thus
costs one result, and every later READ_BX stays aligned with the crossings. A BX that is one period
late is both a missing BX and a wrong-phase one. It raises BX_ERROR on two edges, costs one result
and advances the BX count by two.

Verification
------------

The ``seq`` bench (``signoff sim signoff/ringstore.toml seq --corner tt``) runs
``ringstore.seqbench``. It compiles ``benches/seq/seq_tb.sv`` with the RTL in Icarus, drives the
sequencer from a stimulus file with one line of inputs for each rising edge, and logs every change
of an output. ``ringstore.seqcheck`` replays the log through an event model of the core. START
follows each BX edge by 0.5 ns and sets q when CLR is low, and STOP or CLR resets it. While q is
high the channel under WSEL discharges, by the reading that ``ringstore.model.out_reading_v`` gives
at its design values. PRE restores a node with a time constant of 7 ns, OUT settles with one of
6 ns, and a read spoils what it leaves on the node. The ADC samples OUT at the rising edge of each
strobe, and every reading must agree with the model within 1 mV for the interval, range and
channel of its write. READ_CH, READ_BX and READ_RANGE must name that write.

The replay also checks the rules of this page: every finished result read exactly once and oldest
first, no PRE raised on a held channel, one WSEL high while CLR is low and WSEL moving only while
CLR is high, the CLR edges at -2.5, +22.5 and +37.5 ns, the read-slot edges, the REN lead of 20
periods, RRST high at every REN edge and whenever REN is low, RRST falling only inside a read slot
and rising one edge after its RSEL falls, writing resumed in round-robin order on a channel
precharged for a whole slot, no write before a BX or within ten periods of reset release, the
reset level sampled while RRST holds the bus at least 45 ns after it took it, BX_ERROR
exactly on wrong-phase and missing BX, READ_BX counting missing crossings, and no write at an edge
-1 that samples RUN low or a pending request. A write must start at every other edge -1 except the
two that follow reset or a change of RANGE, and BUSY must fall at the first edge -1 after REN
falls, with a write there if RUN is high. RANGE may change only at an edge -1 that starts no write,
outside a readout, and the edge -1 after a change starts no write either. RANGE must take
RANGE_SEL at the first edge -1 after reset, which starts no write, and the first write after reset must have the range that RANGE_SEL selected at reset release
if it held still until then.

For the trim port the replay shifts its own copy of the chain from the inputs. A code may change
only at an edge where its PRE is high before and after and TRIM_LOAD is low, and the new code must
be that channel's code of the newest completed load. After a load ends, each channel must hold its
new code by its first precharge that spans an edge with TRIM_LOAD low, unless another load or
TRIM_RST_N comes first. TRIM_OUT must follow the top of the chain, so a load gives back the one
before it. TRIM_RST_N must clear every code and TRIM_OUT, and no code may move when RST_N is
asserted or released. In every case TRIM_DATA carries random bits whenever no load runs.

Each case prints its failures, and the bench prints their sum as ``failures``.

.. list-table::
   :header-rows: 1

   * - case
     - what it drives
     - review row
   * - bx_phase
     - reset released at each of the ten phases of the BX stream
     - S1
   * - late_bx
     - BX first seen 37 periods after reset, then a BX one period late, one three periods early and
       two stray ones
     - S1
   * - read_order
     - full-scale, over-range and short intervals side by side in both ranges, read in both orders
     - S2
   * - resume_request
     - READ_REQ held through several readouts, so a request comes in the first slot after resuming
     - S3
   * - short_reset
     - reset pulses of one to three periods during a window and during a readout
     - S3
   * - run_low
     - RUN low for four slots, on a single edge -1, and during a readout
     - S5
   * - range
     - RANGE_SEL changed while writing, while stopped and on an edge -1
     -
   * - bx_wrap
     - 4200 slots, past the wrap of READ_BX, with a readout about every hundred slots
     -
   * - random1 to random3
     - random intervals (a fifth without STOP), RUN, requests, range, stray and shifted BX and short
       resets, from seeds 1 to 3
     -
   * - range_reset
     - RANGE_SEL high through reset, and again through a reset pulse during a window, so the first
       writes after each must be in range 2
     - G4, T4
   * - bx_drop_one
     - one BX dropped while writing and one during a readout, with readouts of the writes around them
     - G5
   * - bx_drop_two
     - two BX in a row dropped while writing and two with RUN low, with readouts after each
     - G5
   * - readout_resume
     - readouts of one to seven results with RUN high, so REN falls at every distance before the next
       edge -1 that a readout can give
     - G1, G6
   * - readout_run_low
     - RUN low from within a readout until after it, and from the slot of the request
     - G6
   * - random_drops
     - as the random cases, with single and double dropped BX, from seed 4
     - G5
   * - trim_writing
     - trim loads while every slot writes, the first ending one edge before an edge -1, where the
       channel about to be written is pending with its PRE still high
     - T1, T7, T8
   * - trim_readout
     - trim loads that end during readouts, with RUN high and with RUN low
     - T1, T8
   * - trim_readback
     - loads read back through TRIM_OUT, two of them one edge apart
     - T8
   * - trim_short_reset
     - RST_N pulses just after a load with every channel pending, after the codes are in place, and
       during a load
     - T9
   * - trim_reset
     - TRIM_RST_N while writing with codes in place, during a load, and together with RST_N, each
       followed by a load
     - T9
   * - random_trim
     - as the random cases, with loads of random codes and TRIM_RST_N pulses, from seed 5
     - T1, T8

The reset test (``benches/seq/reset_tb.sv``) asserts RST_N and TRIM_RST_N from an initial block at
t = 0 and releases TRIM_RST_N at 31 ns and RST_N at 51 ns. It checks every output with
``$isunknown`` after each clock edge while reset is asserted and for 800 periods of writing, readout
and trim loads after the release, and prints ``reset_unknowns``. It ends with ``$fatal`` if any
output was unknown.

Five planted faults in ``tests/faults/`` make the bench fail, and ``tests/test_seq.py`` applies the
last four to a copy of the RTL and runs the cases that catch them.

.. list-table::
   :header-rows: 1

   * - patch
     - fault
     - caught by
   * - ``pointer_wraps_at_seven.patch``
     - the write pointer wraps after channel 6, so channel 7 is never written and a stop keeps six
       results
     - round-robin and precharge rules, in every case
   * - ``range_at_reset.patch``
     - the quiet count starts at zero after reset, so the first edge -1 after reset writes and RANGE
       keeps its reset level while every slot writes
     - first-edge and first-write range rules, range_reset and most other cases
   * - ``no_missing_bx.patch``
     - a missing BX is not flagged, so its slot is written without START and later READ_BX are one
       short
     - BX_ERROR and READ_BX rules, bx_drop_one, bx_drop_two, late_bx, random1, random3 and
       random_drops
   * - ``resume_late.patch``
     - writing resumes one slot after BUSY falls after a readout, losing a crossing each time
     - resume rule, readout_resume, readout_run_low, resume_request, range, bx_wrap, bx_drop_one and
       the random cases
   * - ``trim_to_held_channel.patch``
     - the trim transfer ignores PRE, so every channel takes a new code at the first edge after a load
       ends, including channels that hold a result
     - code-change rule, trim_writing, trim_readout, trim_readback, trim_reset and random_trim
