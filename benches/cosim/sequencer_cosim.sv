`timescale 1ns/100ps
// A precision of 100 ps, here and in rtl/sequencer.sv: ngspice may step back a little after a
// rejected time step, and the Icarus shim reports an error, which voids the run, when that goes back
// by more than one tick (26 ps was seen at 1 ps). The bench's inputs keep at least 200 ps apart.

// d_cosim takes one input and one output vector, at most 32 bits each, the first node being the MSB
module sequencer_cosim (
    input  logic [5:0]  BENCH,
    output logic [31:0] LINES
);

    logic [7:0]  pre, wsel, rsel;
    logic [2:0]  read_ch;
    logic [11:0] read_bx;
    logic        range, clr, rrst, ren, read_range, sample_reset, sample_signal, busy, bx_error;

    sequencer dut (
        .CLK(BENCH[5]), .RST_N(BENCH[4]), .BX(BENCH[3]), .RUN(BENCH[2]), .RANGE_SEL(BENCH[1]),
        .READ_REQ(BENCH[0]),
        .RANGE(range), .CLR(clr), .PRE(pre), .WSEL(wsel), .RSEL(rsel), .RRST(rrst), .REN(ren),
        .READ_CH(read_ch), .READ_BX(read_bx), .READ_RANGE(read_range),
        .SAMPLE_RESET(sample_reset), .SAMPLE_SIGNAL(sample_signal), .BUSY(busy), .BX_ERROR(bx_error)
    );

    // READ_CH, READ_BX and READ_RANGE stay in the sequencer's own bench. CLR, PRE and RRST go out
    // inverted: every bridge output is 0 at the operating point, before Icarus has run, and the
    // inverting bridge then gives them their reset level of VDD.
    assign LINES = {range, ~clr, ~pre, wsel, rsel, ~rrst, ren, sample_reset, sample_signal, busy, bx_error};

endmodule
