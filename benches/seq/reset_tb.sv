`timescale 1ns/1ps

// Reset test: no output of the sequencer may be unknown while RST_N is asserted from t = 0, nor after
// its release while BX, RUN, RANGE_SEL and READ_REQ exercise writing and readout.
module reset_tb;

    logic        CLK = 1'b0;
    logic        RST_N, BX, RUN, RANGE_SEL, READ_REQ;
    logic        RANGE, CLR, RRST, REN, READ_RANGE;
    logic [7:0]  PRE, WSEL, RSEL;
    logic [2:0]  READ_CH;
    logic [11:0] READ_BX;
    logic        SAMPLE_RESET, SAMPLE_SIGNAL, BUSY, BX_ERROR;

    sequencer dut (.*);

    always #2.5 CLK = ~CLK;

    // Driven from an initial block at t = 0: a declaration initializer would give the flip-flops no
    // falling edge of RST_N.
    initial begin
        RST_N     = 1'b0;
        BX        = 1'b0;
        RUN       = 1'b1;
        RANGE_SEL = 1'b0;
        READ_REQ  = 1'b0;
    end

    integer unknowns = 0, samples = 0;

    // Icarus 13 gives $isunknown of an inline concatenation as 1 even when every bit is known, so
    // the outputs are gathered into one vector first.
    logic [47:0] outputs;
    assign outputs = {RANGE, CLR, PRE, WSEL, RSEL, RRST, REN, READ_CH, READ_BX, READ_RANGE, SAMPLE_RESET,
                      SAMPLE_SIGNAL, BUSY, BX_ERROR};

    task automatic check(input string phase);
        samples = samples + 1;
        if ($isunknown(outputs)) begin
            unknowns = unknowns + 1;
            if (unknowns <= 10)
                $display("unknown output %s at %0.1f ns: RANGE %b CLR %b PRE %b WSEL %b RSEL %b RRST %b REN %b READ_CH %b READ_BX %b READ_RANGE %b SAMPLE_RESET %b SAMPLE_SIGNAL %b BUSY %b BX_ERROR %b",
                         phase, $realtime, RANGE, CLR, PRE, WSEL, RSEL, RRST, REN, READ_CH, READ_BX,
                         READ_RANGE, SAMPLE_RESET, SAMPLE_SIGNAL, BUSY, BX_ERROR);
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

    // BX every tenth period, with read requests and range changes
    integer period = 0;
    always @(posedge CLK) begin
        period <= period + 1;
        BX        <= #1 (period >= 14 && period % 10 == 3);
        RANGE_SEL <= #1 (period / 160) % 2;
        READ_REQ  <= #1 (period % 250 >= 120 && period % 250 < 124);
    end

    initial begin
        #51 RST_N = 1'b1;
        #4000;
        $display("reset_samples = %0d", samples);
        $display("reset_unknowns = %0d", unknowns);
        if (unknowns != 0) $fatal(1, "%0d samples with an unknown output", unknowns);
        $finish;
    end

endmodule
