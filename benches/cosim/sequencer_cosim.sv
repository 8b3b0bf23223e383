`timescale 1ns/100ps
// A precision of 100 ps, here and in rtl/sequencer.sv: ngspice may step back a little after a
// rejected time step, and the Icarus shim reports an error, which voids the run, when that goes back
// by more than one tick (26 ps was seen at 1 ps). The bench's inputs keep at least 200 ps apart.

// d_cosim takes the ports in declaration order, inputs first, at most 32 bits each (a wider port
// hangs it), the first node of each being its MSB
module sequencer_cosim (
    input  logic [8:0]  BENCH,
    output logic [31:0] LINES,
    output logic [19:0] CODES_UPPER,
    output logic [19:0] CODES_LOWER,
    output logic        TRIM_OUT
);

    logic [7:0]  pre, wsel, rsel;
    logic [2:0]  read_ch;
    logic [11:0] read_bx;
    logic        range, clr, rrst, ren, read_range, sample_reset, sample_signal, busy, bx_error;
    logic [4:0]  trim [8];

    sequencer dut (
        .CLK(BENCH[8]), .RST_N(BENCH[7]), .BX(BENCH[6]), .RUN(BENCH[5]), .RANGE_SEL(BENCH[4]),
        .READ_REQ(BENCH[3]), .TRIM_RST_N(BENCH[2]), .TRIM_LOAD(BENCH[1]), .TRIM_DATA(BENCH[0]),
        .RANGE(range), .CLR(clr), .PRE(pre), .WSEL(wsel), .RSEL(rsel), .RRST(rrst), .REN(ren),
        .READ_CH(read_ch), .READ_BX(read_bx), .READ_RANGE(read_range),
        .SAMPLE_RESET(sample_reset), .SAMPLE_SIGNAL(sample_signal), .BUSY(busy), .BX_ERROR(bx_error),
        .TRIM_OUT(TRIM_OUT), .TRIM0(trim[0]), .TRIM1(trim[1]), .TRIM2(trim[2]), .TRIM3(trim[3]),
        .TRIM4(trim[4]), .TRIM5(trim[5]), .TRIM6(trim[6]), .TRIM7(trim[7])
    );

    // READ_CH, READ_BX and READ_RANGE stay in the sequencer's own bench. CLR, PRE and RRST go out
    // inverted: every bridge output is 0 at the operating point, before Icarus has run, and the
    // inverting bridge then gives them their reset level of VDD.
    assign LINES = {range, ~clr, ~pre, wsel, rsel, ~rrst, ren, sample_reset, sample_signal, busy, bx_error};

    // The codes go out as they are, because code 0 is their reset value. Channel 7 comes first, each
    // code MSB first.
    assign CODES_UPPER = {trim[7], trim[6], trim[5], trim[4]};
    assign CODES_LOWER = {trim[3], trim[2], trim[1], trim[0]};

endmodule
