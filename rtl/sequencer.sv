`timescale 1ns/1ps

// Write pointer and readout sequencer of ringstore, on the 200 MHz clock locked to the bunch crossing.
// BX sets a ten-period slot counter, and in each slot the next channel in round-robin order is written:
// WSEL and PRE move one edge before START, CLR falls half a period before it and rises again 22.5 ns
// (range 1) or 37.5 ns (range 2) after it from a falling-edge flip-flop. A read request or RUN low
// stops writing at the end of the slot, and a readout then reads every finished result from oldest
// to newest, precharging each channel after its read and resuming at the channel after the newest.
module sequencer (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        BX,
    input  logic        RUN,
    input  logic        RANGE_SEL,
    input  logic        READ_REQ,
    output logic        RANGE,
    output logic        CLR,
    output logic [7:0]  PRE,
    output logic [7:0]  WSEL,
    output logic [7:0]  RSEL,
    output logic        RRST,
    output logic        REN,
    output logic [2:0]  READ_CH,
    output logic [11:0] READ_BX,
    output logic        READ_RANGE,
    output logic        SAMPLE_RESET,
    output logic        SAMPLE_SIGNAL,
    output logic        BUSY,
    output logic        BX_ERROR
);

    // slot and read timing, in clock periods
    localparam logic [3:0] SLOT_LAST    = 4'd9;   // phase of the edge that launches START is 0
    localparam logic [3:0] SLOT_EDGE    = 4'd8;   // the edge leaving this phase is the next slot's edge -1
    localparam logic [3:0] CLR_PHASE_R1 = 4'd4;   // falling edge after it: START + 22.5 ns
    localparam logic [3:0] CLR_PHASE_R2 = 4'd7;   // START + 37.5 ns
    localparam logic [3:0] WAKE_PERIODS = 4'd10;
    localparam logic [4:0] REN_LEAD     = 5'd20;

    // Read slot of 22 periods, counted from the edge that raises RRST. RRST lasts 45 ns, long enough
    // for OUT to come within 0.1 mV of the reset level after a full-scale or over-range read.
    localparam int RRST_FALL     = 9;
    localparam int SAMPLE_RESET_AT  = 10;
    localparam int RSEL_RISE     = 11;
    localparam int SAMPLE_SIGNAL_AT = 20;
    localparam int RSEL_FALL     = 21;
    localparam int READ_LAST     = 22;

    typedef enum logic [1:0] {IDLE, LEAD, READ} mode_t;

    // reset, released on a clock edge
    logic [1:0] reset_sync;
    logic       rst_n;

    always_ff @(posedge CLK or negedge RST_N)
        if (!RST_N) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign rst_n = reset_sync[1];

    // slot counter
    logic [3:0]  phase;
    logic        locked;
    logic [11:0] bx_count;
    logic [3:0]  wake;
    logic        bx_wrong;
    logic        slot_edge;

    assign bx_wrong  = BX && locked && phase != SLOT_LAST;
    assign slot_edge = locked && !BX && phase == SLOT_EDGE;

    always_ff @(posedge CLK or negedge rst_n)
        if (!rst_n) begin
            phase    <= '0;
            locked   <= 1'b0;
            bx_count <= '0;
            BX_ERROR <= 1'b0;
            wake     <= '0;
        end else begin
            BX_ERROR <= bx_wrong;
            if (BX) begin
                phase    <= '0;
                locked   <= 1'b1;
                bx_count <= bx_count + 12'd1;
            end else begin
                phase <= (phase == SLOT_LAST) ? 4'd0 : phase + 4'd1;
            end
            if (wake != WAKE_PERIODS) wake <= wake + 4'd1;
        end

    // oldest result: the first held channel after the write pointer
    function automatic logic [2:0] oldest(input logic [7:0] held, input logic [2:0] pointer);
        logic [2:0] channel;
        oldest = pointer;
        for (int step = 7; step >= 1; step--) begin
            channel = pointer + 3'(step);
            if (held[channel]) oldest = channel;
        end
    endfunction

    // write and read state
    mode_t       mode;
    logic        writing;
    logic [2:0]  pointer;
    logic [2:0]  current;
    logic [7:0]  held;
    logic [11:0] tag_bx [8];
    logic [7:0]  tag_range;
    logic        served;
    logic [4:0]  timer;
    logic [2:0]  reading;
    logic        start_write;
    logic [7:0]  held_after_read;
    logic [2:0]  next_pointer;

    assign next_pointer    = pointer + 3'd1;
    assign start_write     = slot_edge && mode == IDLE && wake == WAKE_PERIODS && RUN && (!BUSY || served);
    assign held_after_read = held & ~(8'd1 << reading);

    // a held channel is never precharged
    assign PRE = ~held;

    always_ff @(posedge CLK or negedge rst_n)
        if (!rst_n) begin
            mode          <= IDLE;
            writing       <= 1'b0;
            pointer       <= '0;
            current       <= '0;
            held          <= '0;
            tag_range     <= '0;
            for (int k = 0; k < 8; k++) tag_bx[k] <= '0;
            served        <= 1'b0;
            timer         <= '0;
            reading       <= '0;
            RANGE         <= 1'b0;
            WSEL          <= '0;
            RSEL          <= '0;
            RRST          <= 1'b0;
            REN           <= 1'b0;
            READ_CH       <= '0;
            READ_BX       <= '0;
            READ_RANGE    <= 1'b0;
            SAMPLE_RESET  <= 1'b0;
            SAMPLE_SIGNAL <= 1'b0;
            BUSY          <= 1'b0;
        end else begin
            // request
            if (!BUSY && READ_REQ) BUSY <= 1'b1;

            // A BX at the wrong phase ends the write in progress: CLR rises on the next falling edge,
            // and the channel's result is given up.
            if (bx_wrong && writing) begin
                writing       <= 1'b0;
                held[current] <= 1'b0;
            end

            // slot boundary
            if (start_write) begin
                if (BUSY) begin
                    BUSY   <= 1'b0;
                    served <= 1'b0;
                end
                writing            <= 1'b1;
                current            <= pointer;
                pointer            <= next_pointer;
                WSEL               <= 8'd1 << pointer;
                held[pointer]      <= 1'b1;
                held[next_pointer] <= 1'b0;
                tag_bx[pointer]    <= bx_count + 12'd1;
                tag_range[pointer] <= RANGE;
            end else if (slot_edge) begin
                writing <= 1'b0;
                WSEL    <= '0;
                // RANGE switches the range leg of isrc, which also biases the read follower, so it
                // holds still during a readout where its edge could meet an ADC strobe.
                if (mode == IDLE) RANGE <= RANGE_SEL;
                if (mode == IDLE && BUSY) begin
                    if (served) begin
                        BUSY   <= 1'b0;
                        served <= 1'b0;
                    end else if (|held) begin
                        mode  <= LEAD;
                        REN   <= 1'b1;
                        timer <= '0;
                    end else begin
                        served <= 1'b1;
                    end
                end
            end

            // readout
            case (mode)
                LEAD: begin
                    timer <= timer + 5'd1;
                    if (timer == REN_LEAD - 5'd1) begin
                        mode       <= READ;
                        timer      <= '0;
                        reading    <= oldest(held, pointer);
                        RRST       <= 1'b1;
                        READ_CH    <= oldest(held, pointer);
                        READ_BX    <= tag_bx[oldest(held, pointer)];
                        READ_RANGE <= tag_range[oldest(held, pointer)];
                    end
                end
                READ: begin
                    timer <= timer + 5'd1;
                    case (int'(timer) + 1)
                        RRST_FALL:        RRST <= 1'b0;
                        SAMPLE_RESET_AT:  SAMPLE_RESET <= 1'b1;
                        RSEL_RISE: begin
                            SAMPLE_RESET <= 1'b0;
                            RSEL         <= 8'd1 << reading;
                        end
                        SAMPLE_SIGNAL_AT: SAMPLE_SIGNAL <= 1'b1;
                        RSEL_FALL: begin
                            SAMPLE_SIGNAL <= 1'b0;
                            RSEL          <= '0;
                        end
                        READ_LAST: begin
                            held[reading] <= 1'b0;
                            timer         <= '0;
                            if (|held_after_read) begin
                                reading    <= oldest(held_after_read, pointer);
                                RRST       <= 1'b1;
                                READ_CH    <= oldest(held_after_read, pointer);
                                READ_BX    <= tag_bx[oldest(held_after_read, pointer)];
                                READ_RANGE <= tag_range[oldest(held_after_read, pointer)];
                            end else begin
                                mode   <= IDLE;
                                REN    <= 1'b0;
                                served <= 1'b1;
                            end
                        end
                        default: ;
                    endcase
                end
                default: ;
            endcase
        end

    // CLR, on falling edges
    always_ff @(negedge CLK or negedge rst_n)
        if (!rst_n)                                                  CLR <= 1'b1;
        else if (!writing)                                           CLR <= 1'b1;
        else if (phase == SLOT_LAST)                                 CLR <= 1'b0;
        else if (phase == (RANGE ? CLR_PHASE_R2 : CLR_PHASE_R1))     CLR <= 1'b1;

endmodule
