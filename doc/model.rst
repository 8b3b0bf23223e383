Behavioural model
=================

The model in ``ringstore/model.py`` follows one write and one read of a channel with numpy and
scipy. The source current flows into the selected hold node for a window that starts at START and
ends at STOP, or at CLR when no STOP came. The hold node's capacitance and the current both depend
on how far the node has discharged, so we integrate C dV/dt = -I(V): the time to reach a discharge
x is the integral of C/I from the precharged level, and the model inverts that curve. The read bus
then shares charge with the node and the follower scales the result, which gives the reading at
OUT (reset level minus signal level):

    reading = read offset + read gain x (discharge - pedestal)

where the window is min(interval, CLR time) minus the switching offset, and the pedestal is how
far above VDD the node sits once the precharge has let go of it. The CLR time is 22.0 ns in range 1
and 37.0 ns in range 2: the sequencer raises CLR 22.5 or 37.5 ns after the clock edge that launches
START, and START follows that edge by 0.5 ns. The first write after a range change, which the
sequencer makes two slots after the range leg switched, discharges its node by the first-write
excess more (``out_reading_v(..., first=True)``). A channel's trim code lowers its node by
the code times the trim LSB before the window opens, so it adds code x LSB x read gain to the
reading (``out_reading_v(..., code=k)``). The functions that other benches
use are ``hold_discharge_v`` and ``out_reading_v``. Both take the range (1 or 2), an interval in
ns or an array of them (None for a window without STOP) and a channel. For example,
``out_reading_v(Params.load("params.json"), 1, [6.0, 12.0, 18.0])`` gives three readings in volts.
``Params.design()`` holds the design values for benches that have no block runs.

Parameters
----------

The model bench (``python3 -m ringstore.modelbench``, bench ``model`` in
``signoff/ringstore.toml``) takes every parameter from block runs at the corner that signoff gives
it, and saves them as ``params.json`` in its run folder. Its decks are in ``benches/model/``. They
use the cells of the signoff netlist, so the drawn blocks come from their extracted layouts.

.. list-table::
   :header-rows: 1

   * - parameter
     - deck
     - how it is found
   * - current against hold-node voltage
     - ``source.sp``
     - DC sweep of the hold node of channel 0 with the source, the switches and the real select
       driver, in each range
   * - source output conductance
     - ``source.sp``
     - DC sweep of node A on the source alone (printed, not used by the model)
   * - hold-node capacitance
     - ``hold.sp``
     - imaginary part of a 10 MHz test current with the channel's switch conducting, over the
       discharge in each range and for every channel at mid-scale, plus the top level's wiring
       estimate on each hold net
   * - leakage
     - ``hold.sp``
     - operating point at 125 C with every block idle, near reset and near full scale, once with
       the read bus held at VDD and once with it pulled to VDD - 0.45 V through channel 7, as
       ``droop`` holds it; the model takes the largest
   * - read gain and read offset
     - ``read.sp``
     - eight hold nodes started at levels from VDD to VDD - 0.35 V and read in turn through the
       readout block, reading against the node's level just before RSEL
   * - switching offset, first-write excess and pedestal
     - ``write.sp``
     - in each range, a 5 ns write two slots after the range change, given up, then the same write
       again and an 8 ns one on the whole write path; the offset is where the line through the last
       two discharges reaches zero, and the excess is the first write's discharge over the second's
   * - trim LSB
     - ``write.sp``
     - two slots without START at the end of the same run, on a channel that holds code 0 and one
       that holds the full code; the LSB is the difference of the two hold levels 0.5 ns before
       START over 31
   * - timing noise
     - ``noise.sp``, which runs the ``noise`` bench's own deck (``benches/noise.sp``)
     - .noise of the current into a pinned hold node in each range and of the follower, an
       estimate; the follower's noise counts twice in power, once in each of the two samples a
       reading takes

We measure the capacitance with the switch conducting because node A follows the hold node during a
write through the switch's output conductance, so part of node A's capacitance appears on the hold
node. At tt that adds about 8 fF to the idle value, 0.4 % of the slope. A probe with the idle
capacitance read 0.7 % high at tt. Both figures come from hand runs of ``hold.sp`` while the bench
was written, which were not kept.

Comparison with the transistors
-------------------------------

Once the model is built and its slopes are taken, the bench runs the whole chain
(``compare.sp``, the top level with the benches' fixture) and writes and reads channel 0 through
OUT at 12, 6 and 18 ns in range 1 and 20, 8 and 32 ns in range 2. The middle interval goes first
because the first write after a range change reads slightly high, and in a three-point fit the
middle point carries no weight. The model sees none of this run. The figure
``slope_err_pct`` is the worse range's difference between the model's and the transistors' slopes,
both fitted over the same intervals, against the transistors' slope. The locked row
``model_slope`` holds it to 1 % at every corner.

One corner takes about 2 minutes on one core. Each deck's log is checked, and the bench exits
non-zero when a simulation fails or a figure cannot be computed.

The last table of the records below gives both slopes at every corner. The model reads 0.02 to
0.35 % high, against the 1 % of the row. In a hand run of ``compare.sp`` at tt that also saved the
hold node (not kept), the
node discharged about 0.1 % more slowly than the model's current over capacitance, and the gain
from the hold node to OUT was 0.981 against 0.982 in the read block, which starts every node
fresh. We have not traced either difference further.

What the model leaves out
-------------------------

The model has no mismatch. Channels differ only by their extracted wiring, so its gain spread is a
few thousandths of a percent and the ``spread`` bench remains the judge. It also leaves out droop
between the write and the read, the crosstalk of later writes, a reading's dependence on the read
order, and the top level's wiring estimates on nets other than the hold nodes. Droop is given
separately as the 125 C leakage times 5 us. The timing noise is an estimate from .noise, as for the
``noise`` bench, because ngspice's devices are silent in transient.

Planted fault
-------------

``tests/faults/range_polarity.patch`` swaps the outputs of the two RANGE inverters in ``isrc``, in
the schematic and in the layout alike (LVS of the patched ``isrc`` still matches). RANGE high then
turns the range leg on, so range 1 runs on the 8 units that are always on and range 2 on all 14.
The ``[[fault]]`` entry, in ``signoff/isrc.toml``, expects ``range_ratio`` to fail: the hold-node
step of range 1 over that of range 2 for the same 5 ns interval, which the slip turns from 14/8 to 8/14.

We ran the ``whole`` bench at tt in two copies of the tree, one with the patch and one without,
both using the ``whole`` bench and stimulus of commit 6f28686 (the converter driven by the bench,
without the sequencer) and ``isrc`` from its extracted layout. The model bench ran at tt in the
patched copy, and its figures without the patch are the tt records below.

================================================  ==============  ==============
figure at tt                                      without patch   with patch
================================================  ==============  ==============
``whole.channels_ok``                             16              0
``whole`` range 1 slope (mV/ns)                   13.05           7.47
``whole`` range 2 slope (mV/ns)                   7.48            13.04
``model`` range 1 slope, model (mV/ns)            13.05           7.47
``model`` range 2 slope, model (mV/ns)            7.46            13.04
``model`` range 2 slope, transistors (mV/ns)      7.45            13.01
``model.slope_err_pct``                           0.22            0.21
================================================  ==============  ==============

The model's range-2 slope moves with the transistors', because the source current in its block run
moves too. That is why ``model_slope`` cannot catch this slip. ``function_tt`` catches it, as the
table shows, and with the sequencer co-simulated in ``whole`` signoff's own fault check caught it
there too (``.ci/run`` on a clean clone of commit c2bb91a, faults 3 of 3). The fault now runs on the
shorter ``rangestep`` bench of ``signoff/isrc.toml``, whose ``range_ratio`` row (1.70 to 1.80) reads
1.746 to 1.748 in the ``rangestep`` runs of the clean-clone ``.ci/run`` of commit 57ddd2d, at the five corners without the patch.

Records
-------

``make model-records`` runs the model bench at the five corners, two at a time, and writes the
records below with ``python3 -m ringstore.records``. They are too long for CI.

.. include:: model_records.rst

Trim codes from a pedestal scan
-------------------------------

The eight channels read slightly different pedestals, the reading at zero interval, because their
switches, read selects and capacitors mismatch. Each channel's 5-bit code adds a fixed offset to its
readings and can bring the pedestals together to within one code. A back-end computes the codes
from a pedestal scan:

1. Load code 0 into every channel and write every channel at the shortest interval (5 ns in range
   1), several times if the ADC's noise asks for it, and average each channel's readings.
2. Take the LSB at OUT from the datasheet for the chip's VDD (0.34 mV per volt of VDD at tt, from the ``trimsearch`` bench on the extracted leaves), or
   measure it: load code 16 into every channel, repeat step 1, and divide each channel's change by
   16.
3. Raise every channel to a common target by whole codes: code_k = round((target - reading_k) /
   LSB), with the target between the highest reading and half a code above it, chosen to leave the
   smallest spread, so the highest channel keeps code 0.
4. Load the codes (``ringstore.seqcheck.trim_stream`` gives the bit stream). Every channel then
   reads the same pedestal within a code, and one line a range converts all eight channels'
   readings to time.

The ``trimsearch`` bench does steps 1, 3 and a check read under each fixed-seed mismatch sample at
tt (``ringstore/trimsearch.py``), and prints the spread before and after in codes
(``residual_lsb``).
