`timescale 1ns/100ps

// Write pointer and readout sequencer of ringstore, on the 200 MHz clock locked to the bunch crossing.
// BX sets a ten-period slot counter, and in each slot the next channel in round-robin order is written:
// WSEL and PRE move one edge before START, CLR falls half a period before it and rises again 22.5 ns
// (range 1) or 37.5 ns (range 2) after it from a falling-edge flip-flop. A read request or RUN low
// stops writing at the end of the slot, and a readout then reads every finished result from oldest
// to newest, precharging each channel after its read and resuming at the channel after the newest.
// RRST holds the read bus at its reset level whenever no read slot runs. Eight 5-bit pedestal trim
// codes are shifted in on TRIM_DATA, and a completed load reaches channel k only at an edge where PRE_k
// is high before and after it.
module sequencer (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        BX,
    input  logic        RUN,
    input  logic        RANGE_SEL,
    input  logic        READ_REQ,
    input  logic        TRIM_RST_N,
    input  logic        TRIM_LOAD,
    input  logic        TRIM_DATA,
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
    output logic        BX_ERROR,
    output logic        TRIM_OUT,
    output logic [4:0]  TRIM0,
    output logic [4:0]  TRIM1,
    output logic [4:0]  TRIM2,
    output logic [4:0]  TRIM3,
    output logic [4:0]  TRIM4,
    output logic [4:0]  TRIM5,
    output logic [4:0]  TRIM6,
    output logic [4:0]  TRIM7
);

    // slot and read timing, in clock periods
    localparam logic [3:0] SLOT_LAST    = 4'd9;   // phase of the edge that launches START is 0
    localparam logic [3:0] SLOT_EDGE    = 4'd8;   // the edge leaving this phase is the next slot's edge -1
    localparam logic [3:0] CLR_PHASE_R1 = 4'd4;   // falling edge after it: START + 22.5 ns
    localparam logic [3:0] CLR_PHASE_R2 = 4'd7;   // START + 37.5 ns
    localparam int         REN_LEAD     = 20;

    // Read slot, counted from the edge that starts it. RRST is already high there, and the reset level
    // is sampled 45 ns in, once OUT is within 0.1 mV of it after a full-scale or over-range read. The
    // sample is taken while RRST still holds the bus: released, the bus floats under the follower's
    // gate and creeps for tens of ns after the switch's turn-off charge. ringstore.seqcheck keeps the
    // same numbers for the bench.
    localparam int SAMPLE_RESET_AT  = 9;
    localparam int RRST_FALL        = 10;
    localparam int RSEL_RISE        = 11;
    localparam int SAMPLE_SIGNAL_AT = 20;
    localparam int RSEL_FALL        = 21;
    localparam int READ_LAST        = 22;

    // RRST returns at READ_LAST, one edge after RSEL falls, so REN waits one more edge to fall with
    // the bus already held.
    localparam int REN_FALL         = READ_LAST + 1;
    localparam int TIMER_BITS       = $clog2((REN_FALL > REN_LEAD ? REN_FALL : REN_LEAD) + 1);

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
    logic [1:0]  quiet;
    logic        bx_wrong;
    logic        bx_missing;
    logic        slot_edge;

    assign bx_wrong   = BX && locked && phase != SLOT_LAST;
    assign bx_missing = !BX && locked && phase == SLOT_LAST;
    assign slot_edge  = locked && !BX && phase == SLOT_EDGE;

    always_ff @(posedge CLK or negedge rst_n)
        if (!rst_n) begin
            phase    <= '0;
            locked   <= 1'b0;
            bx_count <= '0;
            BX_ERROR <= 1'b0;
        end else begin
            BX_ERROR <= bx_wrong || bx_missing;
            if (BX) begin
                phase    <= '0;
                locked   <= 1'b1;
                bx_count <= bx_count + 12'd1;
            end else begin
                phase <= (phase == SLOT_LAST) ? 4'd0 : phase + 4'd1;
                // a missing BX still counts its crossing, so later READ_BX stay aligned
                if (bx_missing) bx_count <= bx_count + 12'd1;
            end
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
    logic [TIMER_BITS-1:0] timer;
    logic [2:0]  reading;
    logic        start_write;
    logic [7:0]  held_after_read;
    logic [2:0]  next_pointer;

    assign next_pointer    = pointer + 3'd1;
    assign start_write     = slot_edge && mode == IDLE && quiet == '0 && RUN && (!BUSY || served);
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
            quiet         <= 2'd2;
            WSEL          <= '0;
            RSEL          <= '0;
            RRST          <= 1'b1;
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

            // A BX at a wrong phase, or none where one is due, ends the write in progress. CLR rises
            // on the next falling edge and the channel's result is given up.
            if ((bx_wrong || bx_missing) && writing) begin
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
                // RANGE switches the range leg of isrc, which disturbs the source for about 60 ns
                // and also biases the read follower. It moves only at an edge -1 that starts no write
                // and holds still during a readout, and quiet then keeps the next edge -1 from
                // writing too, so the first write comes two slots after the leg moved.
                if (mode == IDLE && RANGE != RANGE_SEL) begin
                    RANGE <= RANGE_SEL;
                    quiet <= 2'd1;
                end else if (quiet != '0) begin
                    quiet <= quiet - 2'd1;
                end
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
                    timer <= timer + 1'b1;
                    if (int'(timer) == REN_LEAD - 1) begin
                        mode       <= READ;
                        timer      <= '0;
                        reading    <= oldest(held, pointer);
                        READ_CH    <= oldest(held, pointer);
                        READ_BX    <= tag_bx[oldest(held, pointer)];
                        READ_RANGE <= tag_range[oldest(held, pointer)];
                    end
                end
                READ: begin
                    timer <= timer + 1'b1;
                    case (int'(timer) + 1)
                        SAMPLE_RESET_AT:  SAMPLE_RESET <= 1'b1;
                        RRST_FALL: begin
                            SAMPLE_RESET <= 1'b0;
                            RRST         <= 1'b0;
                        end
                        RSEL_RISE:        RSEL <= 8'd1 << reading;
                        SAMPLE_SIGNAL_AT: SAMPLE_SIGNAL <= 1'b1;
                        RSEL_FALL: begin
                            SAMPLE_SIGNAL <= 1'b0;
                            RSEL          <= '0;
                        end
                        READ_LAST: begin
                            held[reading] <= 1'b0;
                            RRST          <= 1'b1;
                            if (|held_after_read) begin
                                timer      <= '0;
                                reading    <= oldest(held_after_read, pointer);
                                READ_CH    <= oldest(held_after_read, pointer);
                                READ_BX    <= tag_bx[oldest(held_after_read, pointer)];
                                READ_RANGE <= tag_range[oldest(held_after_read, pointer)];
                            end
                        end
                        REN_FALL: begin
                            mode   <= IDLE;
                            REN    <= 1'b0;
                            served <= 1'b1;
                        end
                        default: ;
                    endcase
                end
                default: ;
            endcase
        end

    // Pedestal trim. The chain shifts towards bit 39, so the first bit of a load ends in bit 4 of
    // channel 7 and the last in bit 0 of channel 0, and the old contents leave on TRIM_OUT in the
    // order they were loaded. A channel holding a result never sees its code move, and the trim
    // registers have their own reset, so RST_N never clears a code.
    logic [39:0] trim_chain;
    logic        trim_loading;
    logic [7:0]  trim_pending;
    logic [7:0]  pre_stays;
    logic [7:0]  trim_take;
    logic [4:0]  trim_code [8];

    // held is set only where a write starts, so this is PRE after the edge
    assign pre_stays = ~held & ~(start_write ? 8'd1 << pointer : 8'd0);
    assign trim_take = trim_pending & pre_stays & {8{!TRIM_LOAD}};
    assign TRIM_OUT  = trim_chain[39];

    always_ff @(posedge CLK or negedge TRIM_RST_N)
        if (!TRIM_RST_N) begin
            trim_chain   <= '0;
            trim_loading <= 1'b0;
            trim_pending <= '0;
            for (int k = 0; k < 8; k++) trim_code[k] <= '0;
        end else begin
            trim_loading <= TRIM_LOAD;
            if (TRIM_LOAD) trim_chain <= {trim_chain[38:0], TRIM_DATA};

            // the edge that ends a load marks every channel
            if (trim_loading && !TRIM_LOAD) trim_pending <= '1;
            else                            trim_pending <= trim_pending & ~trim_take;

            for (int k = 0; k < 8; k++)
                if (trim_take[k]) trim_code[k] <= trim_chain[5 * k +: 5];
        end

    assign {TRIM7, TRIM6, TRIM5, TRIM4, TRIM3, TRIM2, TRIM1, TRIM0} =
        {trim_code[7], trim_code[6], trim_code[5], trim_code[4],
         trim_code[3], trim_code[2], trim_code[1], trim_code[0]};

    // CLR, on falling edges
    always_ff @(negedge CLK or negedge rst_n)
        if (!rst_n)                                                  CLR <= 1'b1;
        else if (!writing)                                           CLR <= 1'b1;
        else if (phase == SLOT_LAST)                                 CLR <= 1'b0;
        else if (phase == (RANGE ? CLR_PHASE_R2 : CLR_PHASE_R1))     CLR <= 1'b1;

endmodule
