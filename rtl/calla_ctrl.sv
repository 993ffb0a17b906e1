// ------------------------------------------------------------------
// calla_ctrl.sv  cancellation code and test-mode sequencer
// ------------------------------------------------------------------

module calla_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [2:0] code,
    input  logic       test_req,
    output logic [2:0] sel,
    output logic       tser,
    output logic       tshunt,
    output logic       tout,
    output logic       test_on
);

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
            sel      <= (state_next == NORMAL) ? code_reg : 3'b000;
            tser     <= (state_next == TEST);
            tshunt   <= (state_next == NORMAL) || (state_next == EXIT_SHUNT);
            tout     <= (state_next == TEST);
            test_on  <= (state_next == TEST);
        end
    end

endmodule
