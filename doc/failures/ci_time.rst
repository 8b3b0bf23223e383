CI over its 30-minute aim with the trim DAC
===========================================

The clean-clone CI run of commit ff1d878, under ``env -i``, took 52 minutes on 8 cores and 394
CPU-minutes, user and system (``/usr/bin/time`` around ``.ci/run``). The eight-deep CI before the
trim DAC, at commit 1d4942d, took 24 minutes and 172 CPU-minutes.

Cause
-----
Two. The eight extracted trim banks add 216 transistors to every simulation of the whole chain, 40 %
more time per time point in a hand-run comparison of the ``trim`` bench at tt, and the ``trim`` and
``trimsearch`` benches are new. And most benches spent half their time points on flat holds: the
decks allowed at most 0.5 ns a step (0.1 ns in ``overlap``), so a hold between edges was walked in
steps that the truncation error did not ask for. In that run at tt, 18,633 of ``linearity``'s 42,054
points, 5,454 of the 15,856 of a ``spread`` sample and 3,249 of the 6,268 of ``rangestep`` were
steps of the full 0.5 ns. The steps at the edges, picoseconds long, are set by the truncation error
and are not changed by the larger limit.

Fix
---
The largest step is 2 ns in ``linearity``, ``spread``, ``trim``, ``rangestep``, ``xtalk``, the
model's chain decks (``benches/model/write.sp``, ``read.sp``, ``compare.sp``) and the trim search's
pass deck (``droop``'s 5 us holds have allowed 5 ns since commit 7f35f54). Hand runs of ``signoff
sim`` on the extracted leaves of that CI build, against the CI run itself (tt unless named):

========================== =============== ============= ==========================================
bench                      points before   points after  figures before, after
========================== =============== ============= ==========================================
``linearity``              42,054          28,273        r1 0.00234, 0.00217 ns; r2 0.00320, 0.00326
                                                         ns; ss_cold r1 0.0106, 0.0092 ns
``spread`` sample 1        15,856          11,913        gain 0.4638, 0.4620 %; read order 0.0373,
                                                         0.0372 mV
``trim``                   5,385           3,478         LSB 0.41006, 0.41024 mV; DNL 0.143, 0.148
                                                         LSB
``rangestep``              6,268           3,844         0.0093, 0.0042 mV; fs_hot_low 0.0505,
                                                         0.0509 mV
``xtalk``                  5,021           4,298         0.02677, 0.02676 mV
``model``                                                slope 0.068, 0.059 %
``trimsearch`` samples 1-2                               0.707, 0.717 LSB; 0.719, 0.687 LSB
========================== =============== ============= ==========================================

Every figure but the last one below moves by less than a tenth of its row's margin. The rows that
are differences of two readings move by as much as the solver's own relative tolerance (1e-4) on a
0.25 V reading, 0.025 mV: ``rangestep`` by 0.005 mV, and the ten ``read_order`` samples of the CI
run of commit 62a0950 against those of ff1d878 by up to 0.027 mV (sample 9, 0.0646 to 0.0380 mV; the
worst sample is 0.0608 mV against 0.0646 mV). The linearity deviations, a hundredth of their limits,
move by up to 0.0014 ns. In ``signoff/isrc.toml`` (``isrc`` alone extracted) ``range_change`` at
ss_cold moved from 0.045 to 0.010 mV; run by hand on the CI build of 62a0950, the same deck with a
0.1 ns step gives 0.0056 mV, so the 0.5 ns step was the one that did not resolve that difference.

Tried and not kept
------------------
- ``overlap`` with a 0.5 ns step in place of 0.1 ns halved its points and matched at tt within
  0.8 ps, but in the CI run of commit ab20f6f, which had it, its longest overlap at ss_cold rose from
  260.2 to 274.1 ps and its shortest at sf_cold_high fell from 125.9 to 117.4 ps. The gate timings
  are not settled with that step, so the deck keeps 0.1 ns.
- ``settle`` with a 2 ns step read 15.1 ns of settling at tt against 12.8 ns: the settling time is
  read off the step grid, so that deck keeps 0.5 ns.
- ``whole`` holds XSPICE devices (the co-simulated sequencer and its bridges), and with one in the
  circuit ngspice lowers the truncation tolerance of the whole analog circuit from 7 to 1 ("Reducing
  trtol to 1 for xspice 'A' devices" in every ``whole`` log). ``set xtrtol=7`` in the deck cut its
  points at tt from 39,808 to 24,051 and its run from 23 to 12 minutes, and moved its readings by at
  most 0.03 mV (residual 0.0089 to 0.0072 ns at tt, 0.0309 to 0.0302 ns at ff_hot). It also lowered
  the largest lv device voltage at ff_hot by 4 mV (gate to source of ``xread.x64``, 1.4309 to
  1.4269 V): the coarser steps cut the top off the readout's kick. ``lv_vmax`` has 4 mV of margin at
  ss_cold, so ``whole`` keeps the tolerance that the co-simulation sets.

What is left
------------
The clean-clone CI run of commit 62a0950 took 55 minutes and 408 CPU-minutes; that of ab20f6f, with
the 0.5 ns step in ``overlap`` too, 50 minutes and 377. The same decks give the same figures from
run to run but not the same CPU: ``whole``, unchanged, took 97 and 103 CPU-minutes in those two runs
(sampled from the process table every 5 s). What the step limits took off is not told apart from the
scatter between runs (ff1d878: 52 minutes, 394 CPU-minutes), and CI still misses its 30-minute aim
on 8 cores, and would take about 200 minutes on 2 cores. ``whole`` (103 CPU-minutes over five
corners), ``linearity`` (65) and ``spread`` (58, ten samples) make up more than half, and every
bench of the whole chain costs about 30 ms of CPU a time point with the trim banks in. Halving CI's
CPU without giving up a row needs fewer time points or a cheaper chain, not a looser step limit.

Time-outs at commits 0353368 and d0b8c24
----------------------------------------
The clean-clone run of ``.ci/run`` at commit 0353368, the first with the ``continuous`` bench, ended
in SIGNOFF FAIL after 1 hour 40 minutes and 670 CPU-minutes: every ``whole`` run, three
``linearity`` runs and two ``model`` runs passed signoff's 30-minute time-out and gave no value.
Commit d0b8c24 tripled every time-out (``patience = 3``), and CI on it ran past its two hours. The
two kinds of time-out had different causes, both seen in a clean-clone run of d0b8c24 here:

- The ``model`` runs at ss_cold and sf_cold_high were stuck in the hold deck's operating point
  (``doc/failures/model_hold_op.rst``). In the run of d0b8c24 the one at ss_cold, started 69 minutes
  in, was still stuck an hour later; with the time-out tripled it could run for 90 minutes.
- ``whole`` and ``linearity`` were slow, not stuck. In the same run ``whole`` took 43 to 53 minutes a
  corner and ``linearity`` 22 to 34, eight runs at a time on the eight cores and the other six
  configurations beside them, against about 20 minutes for ``whole`` in the run of 62a0950 on the
  same decks. A run alone is faster: 1.5 us of ``linearity`` at tt took 162 s with nothing else
  running, so the whole deck takes about 19 minutes alone and 34 with the cores shared.

The hold deck now converges at every corner. ``patience`` is gone: ``whole``, ``linearity`` and
``continuous`` have time-outs of their own (90, 60 and 45 minutes), ``flow`` keeps its 20, and
every other run keeps signoff's 30, so a stuck run fails within 30 minutes. signoff queues the runs in the order of the rows,
so the ``continuous`` and ``trim_residual`` rows now come first among the project's rows: their
runs, the longest after ``whole`` and ``linearity`` at 15 to 17 minutes and about 11 minutes a
sample, start before the short ones, which fill the cores at the end. In the run of d0b8c24 they
started 89 and 85 minutes in.

The clean-clone run of ``.ci/run`` at commit 8dd763e, the first with these changes, passed in 101
minutes on 8 cores and 775 CPU-minutes (``/usr/bin/time`` around ``.ci/run``). Every ``model`` run
ended in about 11 minutes, the ``continuous`` runs started 65 to 75 minutes in and the trim search
75 to 87, and the eight cores stayed busy until the last ``overlap`` and ``trim`` runs at 94 to 101
minutes. Sampled every 5 s from the process table, ngspice took 176 CPU-minutes in ``whole``, 110 in
``linearity``, 92 in ``continuous`` and 90 in ``spread``. CI thus ends inside its two hours only on 8
cores: on 2 it would take between 3 and 6.5 hours, since a run alone needs about half the CPU that
it needs with the cores shared.
