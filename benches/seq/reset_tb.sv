`timescale 1ns/1ps

// Reset test: no output of the sequencer may be unknown while RST_N and TRIM_RST_N are asserted from
// t = 0, nor after their release while BX, RUN, RANGE_SEL and READ_REQ exercise writing and readout
// and TRIM_LOAD and TRIM_DATA load the trim codes.
module reset_tb;

    logic        CLK = 1'b0;
    logic        RST_N, BX, RUN, RANGE_SEL, READ_REQ;
    logic        TRIM_RST_N, TRIM_LOAD, TRIM_DATA;
    logic        RANGE, CLR, RRST, REN, READ_RANGE;
    logic [7:0]  PRE, WSEL, RSEL;
    logic [2:0]  READ_CH;
    logic [11:0] READ_BX;
    logic        SAMPLE_RESET, SAMPLE_SIGNAL, BUSY, BX_ERROR;
    logic        TRIM_OUT;
    logic [4:0]  TRIM0, TRIM1, TRIM2, TRIM3, TRIM4, TRIM5, TRIM6, TRIM7;

    sequencer dut (.*);

    always #2.5 CLK = ~CLK;

    // Driven from an initial block at t = 0: a declaration initializer would give the flip-flops no
    // falling edge of RST_N or TRIM_RST_N.
    initial begin
        RST_N      = 1'b0;
        TRIM_RST_N = 1'b0;
        BX         = 1'b0;
        RUN        = 1'b1;
        RANGE_SEL  = 1'b0;
        READ_REQ   = 1'b0;
        TRIM_LOAD  = 1'b0;
        TRIM_DATA  = 1'b0;
    end

    integer unknowns = 0, samples = 0;

    // Icarus 13 gives $isunknown of an inline concatenation as 1 even when every bit is known, so
    // the outputs are gathered into one vector first.
    logic [88:0] outputs;
    assign outputs = {RANGE, CLR, PRE, WSEL, RSEL, RRST, REN, READ_CH, READ_BX, READ_RANGE, SAMPLE_RESET,
                      SAMPLE_SIGNAL, BUSY, BX_ERROR, TRIM_OUT, TRIM0, TRIM1, TRIM2, TRIM3, TRIM4, TRIM5,
                      TRIM6, TRIM7};

    task automatic check(input string phase);
        samples = samples + 1;
        if ($isunknown(outputs)) begin
            unknowns = unknowns + 1;
            if (unknowns <= 10)
                $display("unknown output %s at %0.1f ns: RANGE %b CLR %b PRE %b WSEL %b RSEL %b RRST %b REN %b READ_CH %b READ_BX %b READ_RANGE %b SAMPLE_RESET %b SAMPLE_SIGNAL %b BUSY %b BX_ERROR %b TRIM_OUT %b TRIM0 to TRIM7 %b %b %b %b %b %b %b %b",
                         phase, $realtime, RANGE, CLR, PRE, WSEL, RSEL, RRST, REN, READ_CH, READ_BX,
                         READ_RANGE, SAMPLE_RESET, SAMPLE_SIGNAL, BUSY, BX_ERROR, TRIM_OUT, TRIM0, TRIM1,
                         TRIM2, TRIM3, TRIM4, TRIM5, TRIM6, TRIM7);
        end
    endtask

    // one sample just after t = 0, then one after every clock edge
    initial begin
        #0.1 check("in reset");
        forever begin
            @(CLK);
            #0.1 check(RST_N ? "after release" : "in reset");
        end
    end

    // BX every tenth period, with read requests, range changes and a trim load every 300 periods
    integer period = 0;
    always @(posedge CLK) begin
        period <= period + 1;
        BX        <= #1 (period >= 14 && period % 10 == 3);
        RANGE_SEL <= #1 (period / 160) % 2;
        READ_REQ  <= #1 (period % 250 >= 120 && period % 250 < 124);
        TRIM_LOAD <= #1 (period % 300 >= 20 && period % 300 < 60);
        TRIM_DATA <= #1 ((period * 7) / 3) % 2;
    end

    initial begin
        #31 TRIM_RST_N = 1'b1;
        #20 RST_N = 1'b1;
        #4000;
        $display("reset_samples = %0d", samples);
        $display("reset_unknowns = %0d", unknowns);
        if (unknowns != 0) $fatal(1, "%0d samples with an unknown output", unknowns);
        $finish;
    end

endmodule
