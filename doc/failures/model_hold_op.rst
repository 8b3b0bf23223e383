The model's hold deck stuck in its operating point at cold corners
===================================================================

From commit 0353368, which shortened the precharge pair, the ``model`` bench stopped giving figures at
ss_cold and sf_cold_high. In the clean-clone run of ``.ci/run`` at commit d0b8c24 the hold deck
(``benches/model/hold.sp``) at sf_cold_high came out of ngspice's transient operating point after 36
minutes, and the bench failed on that note; at ss_cold it was still in the transient operating point
an hour later. With signoff's time-outs tripled in that commit, the stuck run held CI past its two
hours. The same decks at tt, ff_hot and fs_hot_low ran through in about 2 minutes.

Cause
-----
The deck runs 30 small-signal analyses and 4 operating points, each at a new DC condition, and each
finds its operating point afresh. Plain Newton fails on every one of them, at every corner (the
mid nodes of the stacked pairs are held only by off devices), so each needs gmin stepping. At
ss_cold and sf_cold_high, with the gmin cut by ngspice's default factor of 10 a step, the stepping
failed for channel 3's capacitance point, which comes after channels 0 to 2 converged; source
stepping failed as well, and ngspice fell back to its transient operating point, which crawled. The
shorter precharge pair changed the extracted netlist just enough to tip this point. Run alone, the
same point failed at ss_cold with the default options and converged in 4 s with a factor of 3.

Fix
---
``.option gminfactor=1.5`` in the hold deck: gmin comes down in smaller steps. On the extracted
netlists of the d0b8c24 run, hand runs of the deck alone converged at all five corners with no
failed stepping (100 to 161 s each). At tt, ff_hot and fs_hot_low, where the old deck had converged,
the 30 capacitances came out the same to the printed digit and the 30 leakage currents within
0.07 pA of 0.1 to 2 nA. A factor of 2 with ``itl1=1000`` also converged, in 330 to 350 s; a factor
of 3 with ``itl1=500`` failed at sf_cold_high, and ``gminsteps=100``, ``noopiter`` or source stepping
alone failed on the first cold point.

``signoff sim signoff/ringstore.toml model`` with the fixed deck met ``model_slope`` at ss_cold,
sf_cold_high and tt, and in the clean-clone run of ``.ci/run`` at commit 8dd763e every ``model`` run
ended in about 11 minutes with ``slope_err_pct`` 0.03 to 0.07 %.

The option is only in the hold deck: the other decks of the model find their operating points
without it. ``benches/leakage.sp``, a deck for ``doc/leakage.rst`` that no row runs, has the same
trouble at tt and sf_cold_high at their own temperatures, with this option too, and is run at
125 C there.
