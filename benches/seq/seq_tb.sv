`timescale 1ns/1ps

// Testbench of the sequencer driven from a stimulus file. Line i holds RST_N, BX, RUN, RANGE_SEL,
// READ_REQ, TRIM_RST_N, TRIM_LOAD and TRIM_DATA for the rising edge at 5i ns, driven from 1 ns after
// the edge before it. Every change of an output is logged with its time in ps for ringstore.seqcheck.
module seq_tb;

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

    // clock, first rising edge at 5 ns
    initial begin
        #5;
        forever begin
            CLK = 1'b1;
            #2.5;
            CLK = 1'b0;
            #2.5;
        end
    end

    string  stim_path, log_path;
    integer stim = 0, log = 0, lines = 0, fields;
    integer rst_value, bx_value, run_value, range_value, request_value;
    integer trim_rst_value, load_value, data_value;

    // output log
    task automatic record();
        $fstrobe(log, "%t %b %b %h %h %h %b %b %0d %h %b %b %b %b %b %b %h %h %h %h %h %h %h %h",
                 $realtime, RANGE, CLR, PRE, WSEL, RSEL, RRST, REN, READ_CH, READ_BX, READ_RANGE,
                 SAMPLE_RESET, SAMPLE_SIGNAL, BUSY, BX_ERROR, TRIM_OUT, TRIM0, TRIM1, TRIM2, TRIM3,
                 TRIM4, TRIM5, TRIM6, TRIM7);
    endtask

    always @(RANGE, CLR, PRE, WSEL, RSEL, RRST, REN, READ_CH, READ_BX, READ_RANGE, SAMPLE_RESET,
             SAMPLE_SIGNAL, BUSY, BX_ERROR, TRIM_OUT, TRIM0, TRIM1, TRIM2, TRIM3, TRIM4, TRIM5, TRIM6,
             TRIM7)
        if (log != 0) record();

    // stimulus
    initial begin
        $timeformat(-12, 0, "", 1);
        if (!$value$plusargs("stim=%s", stim_path) || !$value$plusargs("log=%s", log_path))
            $fatal(1, "usage: vvp -n seq_tb.vvp +stim=FILE +log=FILE");
        stim = $fopen(stim_path, "r");
        if (stim == 0) $fatal(1, "cannot open stimulus %s", stim_path);
        log = $fopen(log_path, "w");
        if (log == 0) $fatal(1, "cannot write log %s", log_path);
        $fdisplay(log, "# ringstore sequencer log 1");
        record();

        while (!$feof(stim)) begin
            fields = $fscanf(stim, "%d %d %d %d %d %d %d %d\n", rst_value, bx_value, run_value,
                             range_value, request_value, trim_rst_value, load_value, data_value);
            if (fields == -1) break;
            if (fields != 8 || rst_value > 1 || bx_value > 1 || run_value > 1 || range_value > 1
                || request_value > 1 || trim_rst_value > 1 || load_value > 1 || data_value > 1
                || rst_value < 0 || bx_value < 0 || run_value < 0 || range_value < 0
                || request_value < 0 || trim_rst_value < 0 || load_value < 0 || data_value < 0)
                $fatal(1, "%s line %0d is garbled", stim_path, lines + 1);
            RST_N      = rst_value[0];
            BX         = bx_value[0];
            RUN        = run_value[0];
            RANGE_SEL  = range_value[0];
            READ_REQ   = request_value[0];
            TRIM_RST_N = trim_rst_value[0];
            TRIM_LOAD  = load_value[0];
            TRIM_DATA  = data_value[0];
            #(lines == 0 ? 1.0 : 5.0);
            lines = lines + 1;
        end
        if (lines == 0) $fatal(1, "%s is empty", stim_path);

        #5;
        $fdisplay(log, "END %t %0d", $realtime, lines);
        $fclose(log);
        $finish;
    end

endmodule
