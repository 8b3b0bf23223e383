Device voltages
===============

No sg13_lv device may see more than its rating, and the simulator shows no breakdown, so the
largest voltage between any two terminals of every lv device is taken from a transient run. The run
is ``benches/vmax.sp``: the ``whole`` sequence (both ranges, eight writes and eight reads each) with
every node saved, at ff_hot (ff, VDD 1.32 V, VDDR 3.6 V, 125 C), by
``signoff sim signoff/ringstore.toml vmax --corner ff_hot`` on the schematic netlists. The script
``python3 -m ringstore.devicev`` reads the raw file and lists the devices from the top.

Of the 308 lv devices in the run on commit eb9c9fc, the largest voltage is 1.462 V, drain to
source, on the upper NMOS of each select NAND2 in ``holdarray`` (``xmn_sel*0``, gate on q). The node
between the two NMOS of that NAND is coupled below VSS, to -0.14 V, on an edge while the lower device
is off, and it stays there for up to 9 ns in this run while the output sits at VDD. The next are the
edge-detector delay inverters of ``rsff`` at 1.41 to 1.43 V. All of these exceed VDD by at most
0.14 V, and no lv device comes near the 2.0 V drain breakdown that the VDDR side could put on it.
The follower's reference current leaves ``isrc`` at 0.61 to 0.62 V in this run and reaches VDDR
only through the sg13_hv NMOS cascode inside ``readout``, whose gate is driven from VDD (REN).
