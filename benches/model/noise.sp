* ringstore model: current noise into a hold node in each range and the follower's noise
* The noise bench's own deck, on this corner's netlist; ringstore.modelbench fills in the names
* that start with $.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $NOISE_DECK
