"""ringstore: testbench stimuli, measurements and the behavioural model."""
