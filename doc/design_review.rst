Design review
=============

The plan was reviewed before any design work by reviewers who saw only the requirements and the
plan. They worked concrete cases through it (headroom, range, stability and start-up at the worst
corner, the control sequences, the CPU time of the longest run) and reported faults they could
show. A second reading of the plan added cases C1 and C2, and the review of the first landing
added D1 to D5. E1 was found in the waveforms of the extracted runs. The sequencer's part of the
plan was reviewed on its own, edge by edge (S1 to S5). F1 was found by the sequencer's bench and F2
by the first clean-clone run with the sequencer co-simulated. F3 was seen in the waveforms of that
bench once it ran at every corner. G1 to G12 and T6 come from a review of the finished
specification and of the trim DAC and macro plan, and H1 to H7 were found while repairing them and
drawing ``rsff`` and ``readout``. T1 to T5 come from the same review of the trim plan and T7 to T9
from a second reading of it against the sequencer, and J1 and J2 were found while building the
trim DAC. K1 comes from the review of the drawn leaves, and L1 from a reading of the documents
against the power row. The table keeps each finding, the fix that went into the plan or the design,
and the bench or run that covers it now.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by, and status
   * - R1
     - Three lv PMOS switches at V_GS = 0 on every hold node, one of them a wide series write
       switch, leak 1.5 nA/um typical and 5 to 20 nA/um on fast PMOS at 125 C. Droop at ff_hot came
       to 26 to 140 mV in 5 us and leakage over seven writes to 2 to 10 mV.
     - serious
     - Per-channel saturated measure switches on node A (Stevens, section 3.1) with no series write
       switch. An idle measure switch is held off at about -0.4 V of V_GS. PRE and RSEL are stacked
       pairs sized from the leakage run (PRE at the largest on-resistance one slot of precharge
       allows).
     - ``droop`` (125 C, every corner), ``xtalk`` and the hold-node leakage run in
       ``doc/leakage.rst``. Met on the schematic at every corner (commit eb9c9fc): droop 0.93 to 8.81 mV, worst at ff_hot, and crosstalk at most 0.63 mV. The first PRE sizing failed (``doc/failures/droop_pre_pair.rst``).
   * - R2
     - A shared integration bus kept the previous channel's level, so a fresh node dropped about
       9 mV when joined to it and the reading depended on the previous event by 0.55 ns in range 2.
     - serious
     - The bus is gone. Every hold node is the drain of its own measure switch.
     - ``whole`` (scrambled intervals) and ``linearity``. Met on the schematic at every corner: ``whole`` 16 of 16, ``linearity`` at most 0.024 ns in range 1 and 0.111 ns in range 2 (commit eb9c9fc).
   * - R3
     - PRE_k rose one slot before the write, so writing eight channels and then reading erased
       channel 0 before its read.
     - serious
     - A channel is precharged only after it has been read or its result given up. In continuous
       writing the memory holds the seven latest results and the one in progress.
     - The sequencer sets PRE to the complement of the channels that hold a result. The ``seq``
       bench checks that no PRE rises on a held channel and that every result is read exactly
       once, and ``whole`` runs the sequencer in co-simulation at every corner.
   * - R4
     - The follower's reference current left an lv block through an lv drain at 2.0 to 3.0 V,
       above the lv NMOS BVDSS of 2.0 V. The simulator shows no breakdown.
     - serious
     - An sg13_hv NMOS cascode inside ``readout`` takes that voltage, and the buffer is turned off
       on the VDDR side.
     - Row ``lv_vmax`` on the co-simulated ``whole`` at every corner (``doc/device_voltages.rst``).
       Met in the clean-clone ``.ci/run`` of commit 57ddd2d: 0.102 to 0.146 V over the five corners, the worst at ss_cold.
   * - R5
     - A 4 ns RRST left OUT 0.09 V low when RSEL closed, which pushed 6 to 11 mV onto the hold node
       through the follower's gate capacitance. RSEL high while OUT climbed after REN put the node
       about 0.3 V above VDD.
     - serious
     - RRST lasts 45 ns (the plan's 20 ns, lengthened for D1), REN rises at least 100 ns before the
       first read, RSEL is never high across a REN edge, and the follower's gate capacitance is
       kept near 30 fF.
     - ``settle`` (both orders and after an over-range window), ``whole``, and
       ``tests/test_schedule.py`` for the REN rule. Met at every corner with the core extracted: ``settle`` 9.4 to 25.6 ns, ``whole`` 16 of 16 (commit 9c10969).
   * - R6
     - A 1 mS follower driven through 16 to 33 kOhm of RSEL looked inductive and rang into 2 pF
       with a Q of 1.2 to 1.7.
     - serious
     - The plan ran the follower at about 60 uA (gm about 0.4 mS, C_gs about 30 fF) and kept
       gm R_RSEL C_gs under a quarter of the load for R_RSEL up to 40 kOhm. The design now runs it at
       about 125 uA (gm 0.72 mS, C_gs 34 fF at tt) so that OUT settles within the 20 ns RRST
       (``doc/failures/read_reset.rst``), and the RSEL pair, lengthened for leakage, has about
       42 kOhm at ss_cold near full scale. The product is then about twice the plan's bound, and the
       ``settle`` bench is what decides.
     - ``settle`` at every corner. Met on the schematic at every corner: ``settle`` 9.7 to 26.9 ns (commit eb9c9fc). At ss_cold and fs_hot_low, OUT undershoots its final level by 14 to 25 mV on read steps of 250 to 332 mV, and that ringing is gone within the settling time.
   * - R7
     - A range-1 window without STOP ran to a CLR at 45 ns and discharged 0.54 V.
     - minor
     - The sequencer raises CLR from a falling-edge flip-flop 22.5 ns (range 1) or 37.5 ns (range 2)
       after the clock edge that launches START (S4). START follows that edge by 0.5 ns in the
       benches, so a window without STOP lasts 22.0 or 37.0 ns, about 0.31 V of discharge.
     - ``settle`` reads an over-range channel; ``seq`` checks the CLR edges in every case and
       ``tests/test_schedule.py`` the CLR times of the row benches.
   * - R8
     - 1.2 pF at 14 mV/ns needs 16.8 uA, not 17.5 uA, and the saturation check left out the drop
       across the write switch.
     - minor
     - There is no series switch. The design as built takes 2 uA units, 14 in range 1 and 8 in
       range 2 (28 and 16 uA), and each hold node totals about 2.13 pF with its drawn wiring.
     - ``linearity`` and ``whole`` print both slopes at OUT.
   * - R9
     - Each later read of a channel shrinks its stored discharge again, and the follower's overlap
       capacitance alone used the 3 % read-bus budget.
     - minor
     - Reads are destructive and every write is read exactly once. The read-bus budget is 5 %.
     - ``seq`` (every result read exactly once, in every case) and ``whole`` in co-simulation,
       which counts a result read twice as a logic error.
   * - C1
     - The linearity, spread and model rows are specified on extracted layout, but a configuration
       of kind models judges schematics, so equal estimated wire loads on h0 to h7 can show 0.3 %
       spread where a drawn array with 25 fF of difference would show more than 1 %.
     - serious
     - Once ``isrc``, ``steer`` and ``holdarray`` are drawn, the linearity, spread and model benches
       simulate the top level with those blocks taken from their extracted netlists.
     - Closed. ``signoff/ringstore.toml`` takes ``isrc``, ``steer`` and ``holdarray`` from their
       extracted layouts, and ``signoff run`` on commit 9c10969 met both linearity rows at every
       corner (at most 0.027 ns in range 1 and 0.061 ns in range 2) and the spread row in all ten
       samples (0.22 to 0.59 %).
   * - C2
     - The sequencer has no defined clock, so timing could close at a period that cannot place the
       control edges (with 10 ns, CLR in range 2 lands at START + 32 or + 42 ns).
     - serious
     - The sequencer runs on a 5 ns clock locked to START, every control change is given as a clock
       edge, and the flow is constrained to that period with output delays.
     - Closed. ``rtl/sequencer.sv`` runs on the 5 ns clock with every control change on a clock
       edge (CLR on a falling one), and the ``flow`` bench constrains it to that period with input
       and output delays. Routed with no violation, with 0.408 ns of setup slack at slow and
       0.074 ns of hold slack at fast (5 % derate), in the clean-clone run of commit 478c94d.
   * - D1
     - OUT at the end of a 20 ns RRST was 0.6 mV lower after a read than after idle, so in every
       ``spread`` sample the channel read first read 0.6 to 1.2 mV high.
     - serious
     - RRST lasts 45 ns, the reset level is sampled 5 ns after RRST falls and RSEL rises 5 ns
       later, and the read slot is 110 ns. Removing the coupling between hold nodes in the drawn
       holdarray took the rest of the order effect (``doc/failures/read_order.rst``).
     - ``spread`` reads every channel in both orders; row ``read_order`` (at most 0.1 mV). It was
       0.17 to 0.21 mV on commit 9c10969, and is met since G1 and G3 were mended
       (``doc/failures/read_order.rst``). Clean-clone ``.ci/run`` of commit 57ddd2d: 0.034 to 0.047 mV over the ten samples.
   * - D2
     - A fresh machine whose python3 is the system one refuses ``pip install``, so both README
       commands stopped at the first step.
     - serious
     - The Makefile makes its own virtual environment in ``build/venv`` and runs every Python step
       from it, and ``.ci/run`` installs python3-venv where it is missing.
     - ``.ci/run`` from a clean clone under ``env -i PATH=/usr/local/bin:/usr/bin:/bin HOME=``.
   * - D3
     - Droop at ff_hot was 8.81 mV against 10 mV on the schematic, and drawn diffusion on the hold
       nodes adds junction leakage at 125 C.
     - serious
     - No change was needed. With the core extracted, droop at ff_hot is 8.26 mV.
     - ``droop`` at 125 C at every corner on the extracted core: 0.88 to 8.26 mV (commit 9c10969).
   * - D4
     - The follower runs at about twice the plan's gm R_RSEL C_gs bound and undershoots 14 to
       25 mV at ss_cold and fs_hot_low.
     - minor
     - ``settle`` decides, on the extracted core.
     - ``settle`` at every corner: 9.4 to 25.6 ns, worst at fs_hot_low (commit 9c10969).
   * - D5
     - A 10 mV VDD step between the writes and the reads raised every reading by 9.8 mV, because
       the precharge and the read reset are both VDD taken microseconds apart.
     - minor
     - VDD must be a quiet analog supply (README). A precharge and bus reset from one filtered
       reference is left for later work.
     - ``supply`` bench, recorded in ``doc/supply.rst``: 0.93 to 0.99 mV per mV, which is 0.07 ns
       per mV in range 1 and 0.12 ns per mV in range 2 (commit 9c10969).
   * - E1
     - After RRST falls the read bus floats, and the RRST switch's turn-off kick, bootstrapped by
       the follower's gate-source capacitance, makes OUT climb at 2.3 to 2.9 mV/ns for more than
       10 ns. The reset level, sampled 5 ns after RRST falls, lies 14 to 18 mV up that ramp
       (``settle`` at tt and fs_hot_low, commit 8948a63, read of channel 2), so 0.1 ns of strobe
       timing error moves a reading by about 0.3 mV.
     - minor
     - Accepted. The sequencer raises SAMPLE_RESET from the same clock one period after RRST
       falls (S2), so the reset level is taken at the same point of the ramp in every read and
       adds a fixed pedestal of 14 to 18 mV to every reading. Flip-flop skew of 50 ps between the
       two moves it by about 0.15 mV (0.01 ns in range 1).
     - Superseded by G8 and H2: the reset level is now sampled while RRST still holds the bus, so
       no ramp enters the reading, and row ``reset_settled`` holds OUT flat before every reset
       strobe.
   * - S1
     - Only the release of RST_N set the slot counter, and nothing told it which clock edge
       launches START. At one of the ten phases of release it worked; at the others every START
       met CLR high or CLR fell with START. Nothing said which bunch crossing a reading belonged to.
     - serious
     - A BX strobe, sampled at the edge that launches START, sets the slot counter every slot. A
       BX at any other phase raises BX_ERROR, re-phases the counter and gives up the write in
       progress. The BX count and the range are latched with each write and come out with READ_CH.
     - ``seq`` cases ``bx_phase`` (reset released at each of the ten phases) and ``late_bx``, with
       READ_BX checked on every read, and ``whole``, which co-simulates the sequencer with BX and
       START from the bench. Met: ``seq`` failures 0.
   * - S2
     - SAMPLE_RESET came 20 ns after RRST rose, while OUT still climbed after a full-scale read,
       and the strobes fell on the edges that open a switch.
     - serious
     - SAMPLE_RESET rises 45 ns after RRST took the bus, one edge before RRST falls (H2), RSEL one
       edge after RRST falls, and SAMPLE_SIGNAL one edge before RSEL falls.
     - ``seq`` case ``read_order`` (both read orders) and the strobe-clearance check in every case,
       ``spread`` (both orders) and ``settle``.
   * - S3
     - After a readout, writing resumed at the oldest channel, which could be the one read last,
       with 0 to 5 ns of precharge. A reset pulse shorter than a slot did the same to channel 0.
     - serious
     - Writing resumes at the channel after the newest result, which was precharged when the
       newest write began, and never sooner than ten periods after reset is released.
     - ``seq`` cases ``resume_request`` (a request in the first slot after resuming) and
       ``short_reset`` (pulses of one to three periods). Met.
   * - S4
     - CLR on the 5 ns grid put the over-range windows at START + 25 and + 40 ns, 0.35 to 0.39 V of
       discharge.
     - minor
     - CLR comes from a falling-edge flip-flop at START + 22.5 ns and + 37.5 ns.
     - ``seq`` checks the CLR edges in every case, and the ``flow`` bench times the half-period
       path into that flip-flop with every other setup path (worst slack 0.408 ns at slow, and
       1.84 ns of reset recovery on the CLR flip-flop, clean-clone run of commit 478c94d).
   * - S5
     - RUN low only froze the pointer, so the next slot discharged the same unread channel again.
     - minor
     - RUN low stops writing as a request does: CLR stays high and no PRE is raised.
     - ``seq`` case ``run_low``, and ``whole``, which holds RUN low across the range change.
   * - F1
     - RANGE followed RANGE_SEL at every slot edge, also during a readout. Slot edges and read slots
       are not aligned, so in the ``random2`` case of ``seq`` a RANGE edge met the rising edge of
       SAMPLE_SIGNAL at 4520 ns. RANGE switches the range leg in ``isrc``.
     - minor
     - RANGE changes only at an edge -1 without a write while no readout runs. A user changes the
       range by holding RUN low for one slot (``doc/failures/range_during_readout.rst``).
     - ``seq`` cases ``range`` and ``random1`` to ``random3``; ``whole`` holds RUN low for the range
       change. Met.
   * - F2
     - With the sequencer co-simulated, every bridge output is 0 at the operating point, before the
       sequencer's reset has acted, so CLR and PRE started low with the flip-flop free and every
       hold node floating. ``whole`` gave no figure at ss_cold and sf_cold_high.
     - minor
     - CLR and PRE leave the co-simulation inverted and pass an inverting bridge, so they start at
       VDD as after reset (``doc/failures/cosim_operating_point.rst``).
     - ``whole`` at every corner.
   * - F3
     - In the co-simulated ``whole`` bench the first readout after power-up takes its reset level
       0.5 to 0.6 mV higher than every later one (tt and ss_cold, extracted core, clean-clone run of
       commit 950206b), and the next three reads of that readout come down to the steady level
       over about 300 ns. Later readouts agree within 0.02 mV although REN is off between them, so
       the cause is something that settles once after power-up, not the REN lead.
     - minor
     - None yet, and no row fails: 0.6 mV is 0.05 ns in range 1 and reaches only the first
       readout after the supplies come up. Not traced further.
     - Closed by G1: with RRST high whenever no read slot runs, the bus never floats before the
       first readout. Row ``channel_residual`` on ``whole`` covers it.
   * - G1
     - REN fell 5 ns after the last RSEL with RRST low, so the floating bus followed OUT to -0.30 to
       -0.43 V through the follower's gate capacitance and stayed there through the writes; the next
       REN rise kicked it 0.16 to 0.34 V above VDD and lifted every held node by about 2.4 mV. In
       ``whole`` the channels of the first readout sat 0.16 ns from those of the second. F3 is this.
     - serious
     - RRST is high whenever no read slot runs, with reset value high, and REN moves only while
       RRST holds the bus (``doc/failures/idle_read_bus.rst``). The co-simulation passes RRST
       inverted so that the operating point starts with it high.
     - Rows ``channel_residual`` (at most 0.05 ns) and ``lv_vmax`` on the co-simulated ``whole`` at
       every corner, and the ``seq`` rules that RRST is high at every REN edge and whenever no read
       slot runs. Clean-clone ``.ci/run`` of commit 57ddd2d: ``channel_residual`` 0.009 to 0.030 ns and ``lv_vmax`` 0.102 to 0.146 V over the five corners.
   * - G2
     - Every row bench but ``whole`` held REN high from t = 0, so no bench saw G1, and the
       device-voltage run was neither co-simulated nor run by CI.
     - serious
     - Every bench starts idle (REN low, RRST high) and raises REN a 100 ns lead before its first
       read, as the sequencer does. The device voltages come from the co-simulated ``whole`` run
       itself (every node saved), and ``droop`` keeps a 5 us hold with the bus pulled low inside a
       readout as its worst case.
     - ``tests/test_schedule.py`` checks the idle state, the REN lead and RRST outside read slots for
       every row bench. Row ``lv_vmax``. Clean-clone ``.ci/run`` of commit 57ddd2d: 0.102 to 0.146 V.
   * - G3
     - Every channel read 0.09 to 0.13 mV more in the second pass of ``spread`` whatever its hold
       time, and the PRE pair's middle node stepped to 1.48 V at tt and decayed into the hold node
       over microseconds.
     - serious
     - A PMOS dummy of the pair's size (source and drain on the middle node) driven one gate after the pair
       takes the pair's turn-off charge back (``doc/failures/read_order.rst``, attempt 4), drawn in
       every slice of ``holdarray``. G1 was the other part of the pass-to-pass offset.
     - Row ``read_order`` (``spread``, both read orders, ten mismatch samples at tt) and ``droop``
       at ff_hot. Clean-clone ``.ci/run`` of commit 57ddd2d: ``read_order`` 0.034 to 0.047 mV, droop 5.43 mV at ff_hot.
   * - G4
     - RANGE loaded only at a slot edge that starts no write, so with RUN high after reset every slot
       wrote and RANGE_SEL high through reset gave range 1.
     - serious
     - RANGE takes RANGE_SEL at the first edge -1 after reset, which starts no write, and writing
       starts two slots later (H5).
     - ``seq`` case ``range_reset`` and the checker's first-edge and first-write range rules; the
       patch ``tests/faults/range_at_reset.patch`` fails ``seq`` (``tests/test_seq.py``).
   * - G5
     - A BX that never came raised nothing, the slot was written with no START and every later tag
       was one off.
     - serious
     - A locked slot counter that finds no BX where one is due raises BX_ERROR, gives up that
       slot's write and still counts the crossing.
     - ``seq`` cases ``bx_drop_one``, ``bx_drop_two`` and ``random_drops``; the patch
       ``tests/faults/no_missing_bx.patch`` fails ``seq``.
   * - G6
     - Writing could resume one slot late after every readout (a lost crossing each time) and the
       bench still passed, because the checker skipped its write rule while BUSY was high.
     - serious
     - Writing and BUSY's fall come at the first edge -1 after REN falls when RUN is high; with RUN
       low BUSY still falls there. The checker requires a write at every edge -1 that allows one.
     - ``seq`` cases ``readout_resume`` and ``readout_run_low``; the patch
       ``tests/faults/resume_late.patch`` fails ``seq``.
   * - G7
     - The first write 5 ns after the range leg switched took 3.4 to 26 mV too much.
     - serious
     - The sequencer writes no sooner than two slots after RANGE moves (H5). What is left is the
       model's first-write excess (``doc/model.rst``).
     - Row ``range_change`` (``rangestep``: the first write after each change against a settled
       one at the hold node, at most 0.1 mV) at every corner; ``isrc``'s own row. Clean-clone ``.ci/run`` of commit 57ddd2d: 0.001 to 0.039 mV over the five corners.
   * - G8
     - The reset level was sampled on a 2.3 to 2.9 mV/ns ramp after RRST fell, and the datasheet
       called the result a pedestal with the wrong size.
     - serious
     - The reset level is sampled while RRST still holds the bus, one edge before it lets go (H2).
       The datasheet gives the fitted intercept per range and corner as one quantity, the
       intercept.
     - Row ``reset_settled`` (OUT within 0.05 mV over the 2 ns before every reset strobe of the
       co-simulated ``whole``) at every corner, and the ``seq`` rule that the reset strobe comes
       with RRST high, 45 ns after it took the bus. Clean-clone ``.ci/run`` of commit 57ddd2d: 0.00004 to 0.0015 mV.
   * - G9
     - Supply sensitivity in ns divided a reading at OUT by the hold-node slope.
     - minor
     - ``supply`` writes two intervals a range and divides by the slope at OUT that they give.
     - ``supply`` at every corner, ``doc/supply.rst``; ``tests/test_post.py``.
   * - G10
     - "DRC clean" was claimed while signoff's DRC runs no antenna rules and density rules only on
       cells marked dense.
     - minor
     - The README and datasheet say so beside the claim.
     - Documents.
   * - G11
     - Stale or wrong statements: rows R7 and R8, the mirrored-column patch comment, a test whose
       second assert was always true, "saturated" switches at the hot corners above 0.3 V of
       discharge, the model's over-range window 0.5 ns long, the follower's noise counted once, a
       model droop with the bus at VDD only, and the strobes said to be clear of switch edges.
     - minor
     - Each mended: R7 and R8 above, a new column-table fault with a true comment, the PRE-fall test
       compares with the START it precedes, the datasheet says where the switch leaves saturation,
       the model's CLR window is 22.0 and 37.0 ns, the follower's noise counts twice in power, the
       model's leakage takes the worse of the bus at VDD and pulled low, and the strobes rise one
       edge clear of every switch edge (their falling edges are not sampled).
     - ``tests/test_model.py``, ``tests/test_schedule.py``, ``model`` bench.
   * - G12
     - Columns k and 15 - k put channel 0 outermost and channel 7 innermost, so a bowl-shaped
       gradient ordered gain by channel.
     - minor
     - Pairs stay mirrored (common centroid) but take channels 0, 2, 4, 6, 7, 5, 3, 1 from the
       outside in, so channels written one after another sit at opposite depths.
     - ``holdarray`` LVS and its layout fault (a mistyped column table); hold-node capacitances
       within 0.16 fF of each other in the extraction. Clean-clone ``.ci/run`` of commit 57ddd2d: 116.1 to 116.3 fF of wiring on each hold node inside ``holdarray``.
   * - T6
     - The plan gave RRST low after reset and 20 ns long.
     - minor
     - Reset value high, and the reset level is sampled 45 ns after RRST took the bus.
     - ``seq`` reset-state rule and the reset test.
   * - H1
     - With the read path idle between readouts, REN low cut IBUF off and the step on its mirror
       output in ``isrc`` disturbed the source: a write 6 ns after REN fell took 2.3 to 9.8 mV less
       than a settled one.
     - serious
     - MN_IDLE, a copy of the hv cascode, carries IBUF to VDD while REN is low
       (``doc/failures/ren_disturbs_source.rst``).
     - Row ``channel_residual``. Clean-clone ``.ci/run`` of commit 57ddd2d: 0.009 to 0.030 ns.
   * - H2
     - Sampled after the release, the reset level sat on the slow, bootstrapped settling of the
       floating bus (0.06 to 0.12 mV over 2 ns at tt), and the dummy that cancels the release kick is
       too sensitive to its length to fix it.
     - serious
     - The reset level is sampled one edge before RRST falls, where OUT is flat; this departs from
       the plan's "after RRST's release" (``doc/failures/reset_sample.rst``).
     - Row ``reset_settled``.
   * - H3
     - Drawn, ``rsff`` switched twice on every START and STOP at ss_cold (both outputs low for about
       190 ps), because its set pulse was shorter than the latch loop once the estimated wire loads
       were gone.
     - serious
     - Longer delay inverters (``doc/failures/rsff_set_pulse.rst``).
     - Rows ``switch_overlap_min``, ``switch_overlap_max`` and ``switch_edges`` (``overlap``, the
       switch gates at every change, every corner); ``rsff``'s own row. Clean-clone ``.ci/run`` of commit 57ddd2d: overlap 113 to 268 ps, edges at most 110 ps.
   * - H4
     - With the drawn ``holdarray`` the switch gates' edges were 215 to 362 ps and the overlap
       reached 337 ps at ss_cold, against the plan's 150 and 300 ps: Q, QB, GD and the G lines ran
       side by side and coupled by up to 31 fF.
     - serious
     - Shielded tracks at a wider pitch and a stronger NAND pull-up
       (``doc/failures/switch_drive.rst``).
     - The three ``overlap`` rows. Clean-clone ``.ci/run`` of commit 57ddd2d: overlap 113 to 268 ps, edges at most 110 ps.
   * - H5
     - One idle slot after a change of RANGE was not enough: at ff_hot the first write 55 ns after the
       leg turned on read 0.10 mV more than a settled one.
     - minor
     - Two slots: the edge -1 that moves RANGE and the next one start no write. The plan asks for at
       least one.
     - Row ``range_change`` and the ``seq`` rule that no write starts at the edge -1 after a change.
   * - H6
     - The co-simulation was voided at tt by a 26 ps step back of ngspice's time after a rejected
       step.
     - minor
     - The sequencer's Verilog precision is 100 ps (``doc/failures/cosim_time_step.rst``).
     - ``whole`` at every corner.
   * - H7
     - With the drawn ``holdarray`` at the cold corners, a falling WSEL kicked each channel NAND's
       stack node to -0.16 V (ss_cold) and -0.18 V (sf_cold_high) after Q had fallen, and left it
       there until that channel's next write, so the top NMOS carried VDD plus 0.18 V (row
       ``lv_vmax`` failed at three corners on commit 62041e7).
     - serious
     - A PMOS load of 1 by 0.6 um on each stack node, as in ``rsff``
       (``doc/failures/holdarray_stack_node.rst``); the node stays above -0.07 V.
     - Row ``lv_vmax``. Clean-clone ``.ci/run`` of commit 57ddd2d: 0.102 to 0.146 V, the worst now at the pins' own inverters.
   * - T1
     - New codes reached channels still holding results: after a trim load during writing, the next
       RUN-low slot or readout start applied them, moving a held node by up to 12.7 mV.
     - serious
     - Channel k's code register takes a new code only at an edge where PRE_k is high before and
       after it (``rtl/sequencer.sv``).
     - ``seq`` rule that a code moves only there, cases ``trim_writing`` and ``trim_readout``, and
       the planted ``trim_to_held_channel.patch``, which ``seq`` catches. ``whole`` loads a second set
       of codes while range 2 writes, and every channel still reads on its line.
   * - T2
     - Every write pushed charge into a divided trim reference, which sat 5 to 15 mV high under
       continuous writing.
     - serious
     - The plates switch between VSS and VDD only, and each unit is three of the kit's smallest
       MIMs in series (``xschem/trimdac.sch``).
     - ``trim`` bench rows ``trim_lsb``, ``trim_range`` and ``trim_dnl``. The LSB follows VDD and
       misses its window by about 1 % at ss_cold and ff_hot (``doc/failures/trimdac_lsb_window.rst``).
   * - T3
     - A trim bank on the hold node cut the slopes by 3 % and took the cold corners out of the slope
       window of ``channels_ok``.
     - serious
     - The hold capacitors shrink from 18.2 to 17.96 um square, by the 52.7 fF that the extracted
       bank puts on its node.
     - Row ``function`` at every corner, and the model bench's ``hold_pf``.
   * - T4
     - RANGE followed RANGE_SEL until the first write and switched the range leg 5 ns before it.
     - serious
     - RANGE is taken at the first edge -1 after reset, and the first write comes a slot later.
     - ``seq`` case ``range_reset`` and the planted ``range_at_reset.patch``.
   * - T5
     - A 1.14 um square MIM is under the kit's minimum MIM area.
     - minor
     - 1.15 um square.
     - DRC and LVS of ``signoff/trimdac.toml``.
   * - T7
     - A code transfer gated by PRE_k alone could land on the edge where PRE_k falls and race the
       precharge switch opening.
     - serious
     - The transfer needs PRE_k high on the next edge too, and the plates take PRE_LATE, the
       precharge driver's late inverter, so they move a gate after the switch is off.
     - ``seq`` rule (PRE_k high before and after the edge). The ``trim`` bench prints how far the
       node is from settled 3 ns after PRE falls, against code 0.
   * - T8
     - A serial load takes 40 periods, so a transfer gated by PRE_k could hand a channel a
       half-shifted code.
     - serious
     - Only a completed load moves: its end marks every channel pending, and nothing moves while
       TRIM_LOAD is high.
     - ``seq`` rule that every new code is the channel's code of a completed load, cases
       ``trim_readback`` and ``random_trim``.
   * - T9
     - With the trim registers on RST_N, every short reset cleared the codes.
     - serious
     - The trim registers have their own reset, TRIM_RST_N; RST_N leaves them alone.
     - ``seq`` cases ``trim_short_reset`` and ``trim_reset``, and the reset test with both resets.
   * - J1
     - A bit falling while its channel precharged kicked the plate NAND's stack node below VSS,
       where it stayed until the next write: 0.23 V past VDD on the top NMOS in ``whole`` at tt.
     - serious
     - A 1 by 0.6 um PMOS load on each stack node, as in ``holdarray``
       (``doc/failures/trimdac_stack_node.rst``).
     - Row ``lv_vmax``, which ``whole`` judges with the codes reloaded while writing runs.
   * - J2
     - One code moves its plates by VDD, so the LSB follows VDD over a 1.222 ratio while its window
       allows 1.216, and the capacitor corners widen that to 1.240.
     - minor
     - None in the plan's terms; the unit is set to balance the two misses, and the row stands
       printed as out of reach with its three attempts (``doc/failures/trimdac_lsb_window.rst``).
     - Row ``trim_lsb``, pending.
   * - K1
     - One slot of precharge left 5.6 mV of a given-up over-range result (ss, 125 C, 1.08 V):
       0.511 ns off the range-2 line.
     - serious
     - PRE pair 4u/0.4u (``doc/failures/continuous_precharge.rst``).
     - ``continuous`` rows: at most 0.195 ns (CI, 8dd763e).
   * - L1
     - The documents put the sequencer "on the core supply" and called VDD the core supply. On VDD
       its ungated clock (278 flip-flops at 200 MHz) alone would pass the 0.7 mW power row and
       switch on the supply that the readings follow at 0.93 to 0.99 mV per mV (``doc/supply.rst``).
     - serious
     - The sequencer runs from the chip's digital supply, not from VDD (``doc/sequencer.rst``,
       ``doc/datasheet.rst``); the power row names the analog core's VDD and VDDR alone.
     - ``power`` bench, whose input drivers have their own supply: 0.556 mW at tt, extracted (CI,
       8dd763e and a6cbefc). The flow's power report puts the sequencer at 5.2 to 7.9 mW on its
       own supply (CI, a6cbefc).
