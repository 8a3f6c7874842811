//----------------------------------------------------------------------
// cal_sequencer.sv  ring calibration, zero step and conversion windows
//----------------------------------------------------------------------
`timescale 1ns/1ps

// The ring runs TAIL_CYCLES past the gate, because the count stops up to
// eight ring periods after the gate closes (two prescaled periods through
// the synchroniser). The slowest ring of either mode is the all-cells ring
// of two-ring mode, near 154 MHz at slow_cold, which needs 52 ns. Eight
// cycles cover rings down to 100 MHz.
module cal_sequencer #(
    parameter int TAIL_CYCLES = 8
) (
    input  logic        clka,
    input  logic        reset_n,
    input  logic        restart,
    input  logic        two_ring,
    input  logic [10:0] gate_length,
    input  logic [7:0]  settle_length,
    input  logic [15:0] zero_length,
    input  logic [15:0] window_length,
    output logic        cal,
    output logic        zero,
    output logic        ring_en,
    output logic [7:1]  cal_sel,
    output logic        gate,
    output logic        ring_clear,
    output logic        store,
    output logic [2:0]  ring,
    output logic        count_zero,
    output logic        count_window,
    output logic        window_last
);

    typedef enum logic [3:0] {
        RING_SELECT,
        RING_START,
        RING_GATE,
        RING_TAIL,
        RING_STOP,
        ZERO_SETTLE,
        ZERO_COUNT,
        CONVERT_SETTLE,
        CONVERT
    } state_t;

    state_t      state, next_state;
    logic [2:0]  next_ring;
    logic [15:0] cycles, next_cycles;
    logic [16:0] elapsed;
    logic        pending, ring_running;
    logic        all_cells, next_all_cells;
    logic        next_cal, next_zero, next_ring_en, next_last;

    //------------------------------------------------------------------
    // Next state
    //------------------------------------------------------------------
    assign elapsed      = {1'b0, cycles} + 17'd1;
    assign ring_running = (state == RING_START) || (state == RING_GATE) || (state == RING_TAIL);
    assign store        = (state == RING_STOP);

    always_comb begin
        next_state     = state;
        next_ring      = ring;
        next_cycles    = cycles + 16'd1;
        next_all_cells = all_cells;

        case (state)
            RING_SELECT: begin
                next_state  = RING_START;
                next_cycles = '0;
            end
            RING_START: begin
                next_state  = RING_GATE;
                next_cycles = '0;
            end
            RING_GATE:
                if (elapsed >= {6'd0, gate_length}) begin
                    next_state  = RING_TAIL;
                    next_cycles = '0;
                end
            RING_TAIL:
                if (elapsed >= 17'(TAIL_CYCLES)) begin
                    next_state  = RING_STOP;
                    next_cycles = '0;
                end
            // The mode is taken when ring 0 stops. Two-ring mode goes on
            // to ring 7 with every cell inserted.
            RING_STOP: begin
                next_cycles = '0;
                if (ring == 3'd7) begin
                    next_state = ZERO_SETTLE;
                end else if (ring == 3'd0) begin
                    next_state     = RING_SELECT;
                    next_ring      = two_ring ? 3'd7 : 3'd1;
                    next_all_cells = two_ring;
                end else begin
                    next_state = RING_SELECT;
                    next_ring  = ring + 3'd1;
                end
            end
            ZERO_SETTLE:
                if (elapsed >= {9'd0, settle_length}) begin
                    next_state  = ZERO_COUNT;
                    next_cycles = '0;
                end
            ZERO_COUNT:
                if (elapsed >= {1'b0, zero_length}) begin
                    next_state  = CONVERT_SETTLE;
                    next_cycles = '0;
                end
            CONVERT_SETTLE:
                if (elapsed >= {9'd0, settle_length}) begin
                    next_state  = CONVERT;
                    next_cycles = '0;
                end
            CONVERT:
                if (elapsed >= {1'b0, window_length})
                    next_cycles = '0;
            default: begin
                next_state     = RING_SELECT;
                next_ring      = '0;
                next_cycles    = '0;
                next_all_cells = 1'b0;
            end
        endcase

        // A restart waits for a running ring to stop, so that CAL_SEL
        // never changes while RING_EN is high.
        if ((pending || restart) && !ring_running) begin
            next_state     = RING_SELECT;
            next_ring      = '0;
            next_cycles    = '0;
            next_all_cells = 1'b0;
        end
    end

    //------------------------------------------------------------------
    // Controls of the next cycle
    //------------------------------------------------------------------
    assign next_cal     = (next_state == RING_SELECT) || (next_state == RING_START) || (next_state == RING_GATE)
                       || (next_state == RING_TAIL)   || (next_state == RING_STOP);
    assign next_zero    = (next_state == ZERO_SETTLE) || (next_state == ZERO_COUNT);
    assign next_ring_en = (next_state == RING_START)  || (next_state == RING_GATE)  || (next_state == RING_TAIL);
    assign next_last    = ((next_state == ZERO_COUNT) && ({1'b0, next_cycles} + 17'd1 >= {1'b0, zero_length}))
                       || ((next_state == CONVERT)    && ({1'b0, next_cycles} + 17'd1 >= {1'b0, window_length}));

    //------------------------------------------------------------------
    // State and controls, all on the falling edge of CLKA
    //------------------------------------------------------------------
    always_ff @(negedge clka or negedge reset_n) begin
        if (!reset_n) begin
            state        <= RING_SELECT;
            ring         <= '0;
            cycles       <= '0;
            pending      <= 1'b0;
            all_cells    <= 1'b0;
            cal          <= 1'b1;
            zero         <= 1'b0;
            ring_en      <= 1'b0;
            cal_sel      <= '0;
            gate         <= 1'b0;
            ring_clear   <= 1'b1;
            count_zero   <= 1'b0;
            count_window <= 1'b0;
            window_last  <= 1'b0;
        end else begin
            state        <= next_state;
            ring         <= next_ring;
            cycles       <= next_cycles;
            pending      <= (pending || restart) && ring_running;
            all_cells    <= next_all_cells;
            cal          <= next_cal;
            zero         <= next_zero;
            ring_en      <= next_ring_en;
            for (int k = 1; k <= 7; k++)
                cal_sel[k] <= next_cal && ((next_ring == 3'(k)) || (next_all_cells && next_ring == 3'd7));
            gate         <= (next_state == RING_GATE);
            ring_clear   <= (next_state == RING_SELECT);
            count_zero   <= (next_state == ZERO_COUNT);
            count_window <= (next_state == CONVERT);
            window_last  <= next_last;
        end
    end

endmodule
