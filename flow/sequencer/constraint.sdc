# ringstore sequencer constraints
set clk_period 5.0
create_clock -name clk -period $clk_period [get_ports CLK]
set_clock_uncertainty -setup 0.10 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# OpenSTA takes one of -early and -late a command
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive and load
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# Inputs come from the chip's clocked logic on the same clock (BX from the clock generator, the
# rest from the readout control), so they settle within 1 ns of the edge and change no sooner
# than a flip-flop's clock-to-output time. RST_N and TRIM_RST_N are asynchronous, but their
# release is timed the same way so the recovery and removal checks stay in.
set_input_delay -clock clk -max 1.0 $inputs
set_input_delay -clock clk -min 0.1 $inputs

# The outputs drive the local inverters at the analog IP's inputs and the chip's readout logic.
# 1 ns is left for the wire and those buffers. CLR is launched on the falling edge and the IP
# expects it half a period after the others, so its budget counts from the falling edge. The trim
# codes get PRE's budget, because the plates they set must settle 2 ns before START, and TRIM_OUT
# goes back to the readout control like the status lines.
set rising_outputs [get_ports {RANGE PRE[*] WSEL[*] RSEL[*] RRST REN READ_CH[*] READ_BX[*]
    READ_RANGE SAMPLE_RESET SAMPLE_SIGNAL BUSY BX_ERROR
    TRIM0[*] TRIM1[*] TRIM2[*] TRIM3[*] TRIM4[*] TRIM5[*] TRIM6[*] TRIM7[*] TRIM_OUT}]
set_output_delay -clock clk -max 1.0 $rising_outputs
set_output_delay -clock clk -min 0.0 $rising_outputs
set_output_delay -clock clk -clock_fall -max 1.0 [get_ports CLR]
set_output_delay -clock clk -clock_fall -min 0.0 [get_ports CLR]
