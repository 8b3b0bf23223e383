trim_lsb, attempt 3: unit gap 0.27 um
=====================================

The third attempt, drawn: ``PLATE_GAP = 0.27`` in ``layout/trimdac.py``, the gap between each unit's inner Metal5
plate and its bit plate. Run: ``signoff sim signoff/ringstore.toml trim`` at the five corners, every
leaf extracted, on the working tree that became commit 0e2cbe5 with that gap. The row asks for 0.37
to 0.45 mV.

.. list-table::
   :header-rows: 1

   * - corner
     - tt
     - ss_cold
     - ff_hot
     - fs_hot_low
     - sf_cold_high
   * - LSB at the hold node (mV)
     - 0.410
     - 0.367
     - 0.454
     - 0.372
     - 0.448

Outside the window: ss_cold (0.9 % under) and ff_hot (1.0 % over). The cause and the three attempts side by side are in
``doc/failures/trimdac_lsb_window.rst``.
