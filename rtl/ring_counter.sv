//----------------------------------------------------------------------
// ring_counter.sv  gated count of RING_OUT periods
//----------------------------------------------------------------------
`timescale 1ns/1ps

module ring_counter (
    input  logic             clka,
    input  logic             reset_n,
    input  logic             ring_out,
    input  logic             ring_clear,
    input  logic             gate,
    input  logic             store,
    input  logic [2:0]       ring,
    output logic [7:0][14:0] periods
);

    logic             ring_half, ring_quarter;
    logic [1:0]       gate_sync;
    logic [12:0]      count;
    logic [7:0][12:0] stored;

    //------------------------------------------------------------------
    // Ripple prescaler, the only flops at the ring rate
    //------------------------------------------------------------------
    // The clear is released on the edge that raises RING_EN, so the first
    // ring edge may race it. Nothing is counted before the gate opens a
    // cycle later, so the prescaler phase left by that race is harmless.
    always_ff @(posedge ring_out or posedge ring_clear) begin
        if (ring_clear) ring_half <= 1'b0;
        else            ring_half <= ~ring_half;
    end

    always_ff @(posedge ring_half or posedge ring_clear) begin
        if (ring_clear) ring_quarter <= 1'b0;
        else            ring_quarter <= ~ring_quarter;
    end

    //------------------------------------------------------------------
    // Gate synchroniser and counter at a quarter of the ring rate
    //------------------------------------------------------------------
    // Both gate edges are resampled on the prescaled clock, so each end of
    // the count falls anywhere within four ring periods. The stored count is
    // a multiple of four and lies within four periods of the true one, with
    // no bias, because opening and closing see the same delay.
    always_ff @(posedge ring_quarter or posedge ring_clear) begin
        if (ring_clear) begin
            gate_sync <= '0;
            count     <= '0;
        end else begin
            gate_sync <= {gate_sync[0], gate};
            if (gate_sync[1]) count <= count + 13'd1;
        end
    end

    //------------------------------------------------------------------
    // Stored counts
    //------------------------------------------------------------------
    // The count is copied one cycle after RING_EN falls, when the ring and
    // every flop above are at rest, so no synchroniser is needed here.
    always_ff @(negedge clka or negedge reset_n) begin
        if (!reset_n)   stored       <= '0;
        else if (store) stored[ring] <= count;
    end

    always_comb
        for (int k = 0; k < 8; k++) periods[k] = {stored[k], 2'b00};

endmodule
