// ------------------------------------------------------------------
// calla_ctrl.sv  cancellation code, search and test-mode sequencer
// ------------------------------------------------------------------

module calla_ctrl #(
    parameter int STEP    = 32,
    parameter int VOTES   = 64,
    parameter int SPACING = 2**15
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [2:0] code,
    input  logic       test_req,
    input  logic       search,
    input  logic       beat,
    input  logic       cmp,
    output logic [2:0] sel,
    output logic       half,
    output logic       strobe,
    output logic       tser,
    output logic       tshunt,
    output logic       tout,
    output logic       test_on,
    output logic       busy,
    output logic       valid,
    output logic [2:0] found
);

    localparam int WAIT_BITS = $clog2(STEP > SPACING ? STEP : SPACING);
    localparam int VOTE_BITS = $clog2(VOTES + 1);

    typedef enum logic [2:0] {
        NORMAL     = 3'd0,
        ENTRY      = 3'd1,
        TEST       = 3'd2,
        EXIT_SER   = 3'd3,
        EXIT_SHUNT = 3'd4
    } state_t;

    state_t     state, state_next;
    logic [2:0] code_reg;
    logic [1:0] rst_sync;
    logic       rst_n_sync;

    // search registers
    logic                 search_last;
    logic                 pending;
    logic                 beat_mode;
    logic [1:0]           bit_index;
    logic [2:0]           kept;
    logic [WAIT_BITS-1:0] wait_count;
    logic [VOTE_BITS-1:0] votes_taken;
    logic [VOTE_BITS-1:0] ayes;

    // search next values
    logic                 normal_next;
    logic                 raised;
    logic                 start;
    logic                 pending_next;
    logic                 busy_next;
    logic                 valid_next;
    logic                 strobe_next;
    logic                 beat_mode_next;
    logic [1:0]           bit_index_next;
    logic [2:0]           kept_next;
    logic [2:0]           found_next;
    logic [2:0]           decided;
    logic [WAIT_BITS-1:0] wait_next;
    logic [VOTE_BITS-1:0] votes_next;
    logic [VOTE_BITS-1:0] ayes_next;
    logic [2:0]           sel_next;
    logic [VOTE_BITS-1:0] votes_needed;
    logic [VOTE_BITS-1:0] ayes_total;

    if (STEP < 1 || VOTES < 1 || SPACING < 2) begin : parameter_range
        $error("calla_ctrl: STEP and VOTES must be at least 1, SPACING at least 2");
    end

    // reset synchroniser
    // rst_n asserts at once and releases on the second clock edge, so no
    // flop leaves reset on an edge that rst_n itself is moving through.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) rst_sync <= 2'b00;
        else        rst_sync <= {rst_sync[0], 1'b1};
    end
    assign rst_n_sync = rst_sync[1];

    // sequence
    always_comb begin
        state_next = state;
        case (state)
            NORMAL:     if (test_req) state_next = ENTRY;
            ENTRY:      state_next = TEST;
            TEST:       if (!test_req) state_next = EXIT_SER;
            EXIT_SER:   state_next = EXIT_SHUNT;
            EXIT_SHUNT: state_next = NORMAL;
            default:    state_next = EXIT_SER;
        endcase
    end

    // search request
    // search_last is held low outside normal mode, so search high on the
    // edge back from reset or test mode counts as a rise. A rise during a
    // search waits in pending and starts a new search once this one ends.
    assign normal_next  = (state_next == NORMAL);
    assign raised       = normal_next && search && !search_last;
    assign start        = normal_next && !busy && (raised || pending);
    assign pending_next = normal_next && !start && (raised || pending);

    // successive approximation
    // A trial keeps its bit on a strict majority of cmp = 1 votes, more
    // than VOTES/2 in beat mode, so a tie of 32 in 64 drops the bit. With
    // beat low the single vote decides.
    always_comb begin
        votes_needed   = beat_mode ? VOTE_BITS'(VOTES) : VOTE_BITS'(1);
        ayes_total     = ayes + VOTE_BITS'(cmp);
        decided        = kept;
        busy_next      = busy;
        valid_next     = valid;
        found_next     = found;
        strobe_next    = 1'b0;
        beat_mode_next = beat_mode;
        bit_index_next = bit_index;
        kept_next      = kept;
        wait_next      = wait_count;
        votes_next     = votes_taken;
        ayes_next      = ayes;

        if (!normal_next) begin
            // test_req abandons a search in progress
            busy_next  = 1'b0;
            valid_next = valid && !busy;
        end else if (start) begin
            busy_next      = 1'b1;
            valid_next     = 1'b0;
            beat_mode_next = beat;
            bit_index_next = 2'd2;
            kept_next      = 3'b000;
            wait_next      = WAIT_BITS'(STEP - 1);
            votes_next     = '0;
            ayes_next      = '0;
        end else if (busy && strobe) begin
            // cmp is taken on the edge that ends the strobe
            if (votes_taken == votes_needed - 1'b1) begin
                decided[bit_index] = {ayes_total, 1'b0} > {1'b0, votes_needed};
                if (bit_index == 2'd0) begin
                    busy_next  = 1'b0;
                    valid_next = 1'b1;
                    found_next = decided;
                end else begin
                    bit_index_next = bit_index - 2'd1;
                    kept_next      = decided;
                    wait_next      = WAIT_BITS'(STEP - 1);
                    votes_next     = '0;
                    ayes_next      = '0;
                end
            end else begin
                wait_next  = WAIT_BITS'(SPACING - 2);
                votes_next = votes_taken + 1'b1;
                ayes_next  = ayes_total;
            end
        end else if (busy) begin
            if (wait_count == '0) strobe_next = 1'b1;
            else                  wait_next   = wait_count - 1'b1;
        end
    end

    // sel source
    // The trial code c takes c - 1 units and the half unit adds 1/2.
    always_comb begin
        if (!normal_next)
            sel_next = 3'b000;
        else if (busy_next)
            sel_next = (kept_next | (3'b001 << bit_index_next)) - 3'b001;
        else if (search && valid_next)
            sel_next = found_next;
        else
            sel_next = code_reg;
    end

    // registered outputs, decoded from the next state
    always_ff @(posedge clk or negedge rst_n_sync) begin
        if (!rst_n_sync) begin
            state    <= NORMAL;
            code_reg <= 3'b000;
            sel      <= 3'b000;
            tser     <= 1'b0;
            tshunt   <= 1'b1;
            tout     <= 1'b0;
            test_on  <= 1'b0;
        end else begin
            state    <= state_next;
            code_reg <= code;
            sel      <= sel_next;
            tser     <= (state_next == TEST);
            tshunt   <= (state_next == NORMAL) || (state_next == EXIT_SHUNT);
            tout     <= (state_next == TEST);
            test_on  <= (state_next == TEST);
        end
    end

    always_ff @(posedge clk or negedge rst_n_sync) begin
        if (!rst_n_sync) begin
            search_last <= 1'b0;
            pending     <= 1'b0;
            busy        <= 1'b0;
            valid       <= 1'b0;
            found       <= 3'b000;
            half        <= 1'b0;
            strobe      <= 1'b0;
            beat_mode   <= 1'b0;
            bit_index   <= 2'd0;
            kept        <= 3'b000;
            wait_count  <= '0;
            votes_taken <= '0;
            ayes        <= '0;
        end else begin
            search_last <= normal_next && search;
            pending     <= pending_next;
            busy        <= busy_next;
            valid       <= valid_next;
            found       <= found_next;
            half        <= busy_next;
            strobe      <= strobe_next;
            beat_mode   <= beat_mode_next;
            bit_index   <= bit_index_next;
            kept        <= kept_next;
            wait_count  <= wait_next;
            votes_taken <= votes_next;
            ayes        <= ayes_next;
        end
    end

endmodule
