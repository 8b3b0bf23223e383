Sequencer
=========

The sequencer (``rtl/sequencer.sv``) drives every control line of the converter from a 200 MHz
clock locked to the bunch crossing. A slot of ten clock periods writes one channel, and the channels
are written in round-robin order. On request, writing stops and a readout reads the finished
results from oldest to newest. It is synthesisable SystemVerilog for sg13g2_stdcell on the core
supply. Every control line changes on a rising clock edge, except CLR, which comes from a
falling-edge flip-flop.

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
     - the range wanted, passed to RANGE while writing is stopped
   * - READ_REQ
     - in
     - a level: finish the slot, stop writing, read every finished result, resume
   * - RANGE, CLR
     - out
     - range leg and window clear of the converter
   * - PRE[7:0], WSEL[7:0]
     - out
     - precharge and write select of each channel
   * - RSEL[7:0], RRST, REN
     - out
     - read select, read-bus reset and buffer enable
   * - READ_CH[2:0], READ_BX[11:0], READ_RANGE
     - out
     - the channel on OUT, its BX number and the range it was written in
   * - SAMPLE_RESET, SAMPLE_SIGNAL
     - out
     - strobes for the ADC, which samples OUT at their rising edges
   * - BUSY
     - out
     - high from a read request until writing resumes
   * - BX_ERROR
     - out
     - one period high after a BX at a wrong phase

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
and writing stops at the next edge -1, where REN rises. Twenty periods later the first read slot
begins. Each read slot lasts 22 periods and reads one channel. The slots follow each other from the
oldest result to the newest, and READ_CH, READ_BX and READ_RANGE change when RRST rises. One
character is 2.5 ns below, and periods are counted from the edge that raises RRST.

::

   period        0   2   4   6   8   10  12  14  16  18  20  22
   REN       ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
   RRST      ____/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_________________________/‾‾‾
   SAMPLE_R  ________________________/‾\_________________________
   RSEL k    __________________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_____
   SAMPLE_S  ____________________________________________/‾\_____
   PRE k     ________________________________________________/‾‾‾

.. list-table::
   :header-rows: 1

   * - period
     - change
   * - 0
     - RRST rises and the read tags show channel k
   * - 9
     - RRST falls after 45 ns, when OUT is within 0.1 mV of the reset level even after a
       full-scale or over-range read
   * - 10
     - SAMPLE_RESET rises for one period
   * - 11
     - RSEL_k rises
   * - 20
     - SAMPLE_SIGNAL rises for one period
   * - 21
     - RSEL_k falls
   * - 22
     - PRE_k rises with the next slot's RRST, or REN falls after the last read

Each strobe rises one edge clear of every switch edge, RRST and RSEL are never high together, and
RSEL is never high across an edge of REN. A read is destructive, so each result is read exactly
once. A readout of seven results takes 174 periods (0.87 us).

After the last read, writing resumes at the next edge -1 on the channel after the newest write.
That channel has been precharged since the newest write began, which is at least a whole slot.
BUSY falls at that edge. If READ_REQ is still high, BUSY rises again at the next edge, so the
sequencer writes one slot between readouts.

RUN low stops writing as a request does. From the next edge -1, CLR stays high and no PRE is
raised until writing resumes. RANGE follows RANGE_SEL at an edge -1 without a write and outside a
readout, so each write has the range it was started with, and READ_RANGE returns it. RANGE switches
the range leg of ``isrc``, which also biases the read follower, so it holds still during a readout
where its edge could meet a strobe.

Reset and BX
------------

After reset every PRE is high, WSEL and RSEL are low, CLR is high, REN and RRST are low, the write
pointer is at channel 0 and the BX count is zero. The logic acts from the third rising edge after
RST_N goes high. The first BX after that locks the slot counter and is BX number 1, and READ_BX
counts modulo 4096. Writing starts at the first edge -1 after that BX that is at least the twelfth
rising edge after RST_N goes high, so never sooner than ten periods after reset is released, and a
reset pulse shorter than a slot still leaves channel 0 a whole slot of precharge.

A BX that comes other than a multiple of ten periods after the previous one raises BX_ERROR for one
period and re-phases the slot counter. The write of the slot in progress is given up: its PRE rises
at once and CLR rises at the next falling edge. A BX that is one period late therefore costs one
result. A stray BX between two regular ones costs two slots, because the write in progress is given
up and the next regular BX is itself at a wrong phase, so the slot it launches is not written.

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
periods, writing resumed in round-robin order on a channel precharged for a whole slot, no write
before a BX or within ten periods of reset release, BX_ERROR exactly on wrong-phase BX, no write at
an edge -1 that samples RUN low or a pending request, a write at every other edge -1, and RANGE
following RANGE_SEL only where it may. Each case prints its failures, and the bench prints their sum
as ``failures``.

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

The reset test (``benches/seq/reset_tb.sv``) asserts RST_N from an initial block at t = 0, checks
every output with ``$isunknown`` after each clock edge while reset is asserted and for 800 periods
of writing and readout after its release, and prints ``reset_unknowns``. It ends with ``$fatal`` if
any output was unknown.

The planted fault ``tests/faults/pointer_wraps_at_seven.patch`` makes the write pointer wrap after
channel 6. Channel 7 is then never written and a stop keeps six results, which the round-robin and
precharge rules catch in every case.
