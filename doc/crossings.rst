Crossings
=========

The locked corners pair slow devices with cold and fast devices with hot. The specification's
ranges also allow the crossings of those, so every block's shortest bench was run once more at
four corners that CI does not run:

.. list-table::
   :header-rows: 1

   * - corner
     - devices
     - VDD, VDDR
     - temperature
     - passives
   * - ss_cold_high
     - ss
     - 1.32 V, 3.6 V
     - -40 C
     - wcs
   * - ff_hot_low
     - ff
     - 1.08 V, 3.0 V
     - 125 C
     - bcs
   * - ff_wcs
     - ff
     - 1.2 V, 3.3 V
     - 27 C
     - wcs
   * - ss_bcs
     - ss
     - 1.2 V, 3.3 V
     - 27 C
     - bcs

The benches are ``whole`` (the flip-flop, the select gates and the whole chain), ``linearity``
(source and switches), ``droop`` (hold array at 125 C), ``xtalk`` (hold array and switches) and
``settle`` (read multiplexer and follower), each held to the specification's limit.
``make crossings`` runs them with ``signoff run crossings/ringstore.toml --only spec``. The table
comes from that run on the circuits of commit 9c10969, with ``isrc``, ``steer`` and ``holdarray``
from their extracted layouts and ``rsff`` and ``readout`` from their schematics.

.. list-table::
   :header-rows: 1

   * - row (limit)
     - ss_cold_high
     - ff_hot_low
     - ff_wcs
     - ss_bcs
   * - channels read back (16)
     - 16
     - 16
     - 16
     - 16
   * - range 1 deviation (0.25 ns)
     - 0.025
     - 0.002
     - 0.015
     - 0.018
   * - range 2 deviation (0.35 ns)
     - 0.061
     - 0.032
     - 0.038
     - 0.077
   * - range 1 slope at OUT (mV/ns)
     - 11.98
     - 14.53
     - 12.00
     - 14.37
   * - range 2 slope at OUT (mV/ns)
     - 6.85
     - 8.31
     - 6.86
     - 8.22
   * - droop at 125 C (10 mV)
     - 0.88
     - 8.30
     - 6.80
     - 1.12
   * - crosstalk (2 mV)
     - 0.041
     - 0.570
     - 0.060
     - 0.066
   * - read settling (50 ns)
     - 10.6
     - 17.2
     - 12.1
     - 15.5

Every block works at every crossing and every row is met, so no case was added to the locked
corners. The slopes follow the capacitor corner and hardly the devices: wcs gives about 12.0 mV/ns
in range 1 and bcs about 14.4 mV/ns, with ss or ff devices alike. Droop is largest where the devices
are fast and hot (8.30 mV at ff_hot_low), as at the locked ff_hot corner.

The run's last line reads SIGNOFF FAIL although all six rows pass. signoff holds the pending
rows of ``signoff/pending``, which name rows of ``signoff/ringstore.toml``, against this
configuration as well, and reports each of them as a row under which nothing fails.
