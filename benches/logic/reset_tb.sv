//----------------------------------------------------------------------
// reset_tb.sv  unknown outputs of allot_ctrl after reset
//----------------------------------------------------------------------
`timescale 1ns/1ps

module reset_tb;

    localparam int RESET_CYCLES    = 4;
    localparam int RELEASE_CYCLES  = 12;
    localparam int TWO_RING_CYCLES = 60;

    localparam logic [5:0] CTRL   = 6'h00;
    localparam logic [5:0] GATE   = 6'h02;
    localparam logic [5:0] SETTLE = 6'h05;

    logic        clka = 1'b0;
    logic        rst_n = 1'b1;
    logic [7:1]  therm = 7'b0001111;
    logic        ring_out = 1'b0;
    logic [5:0]  addr = '0;
    logic [15:0] wdata = '0;
    logic        we = 1'b0;
    logic        cal, zero, ring_en;
    logic [7:1]  cal_sel;
    logic [2:0]  code;
    logic [15:0] rdata;

    int unknowns = 0;
    int samples  = 0;

    allot_ctrl dut (
        .clka, .rst_n, .therm, .ring_out,
        .cal, .zero, .ring_en, .cal_sel, .code,
        .addr, .wdata, .we, .rdata
    );

    always #5 clka = !clka;

    // ring clock of 2.3 ns while the ring is enabled
    always #1.15 ring_out = ring_en ? !ring_out : 1'b0;

    //------------------------------------------------------------------
    // Every output, and the read data at every address
    //------------------------------------------------------------------
    // Icarus 13 gives $isunknown of a concatenation as 1 even when every
    // bit is known, so the reduction XOR is used instead.
    function automatic bit unknown(input logic [15:0] value);
        return (^value) === 1'bx;
    endfunction

    task automatic sample_outputs;
        samples++;
        if (unknown({3'b000, cal, zero, ring_en, cal_sel, code})) begin
            unknowns++;
            $display("UNKNOWN at %0.2f ns: cal %b zero %b ring_en %b cal_sel %b code %b",
                     $realtime, cal, zero, ring_en, cal_sel, code);
        end
        for (int a = 0; a < 64; a++) begin
            addr = 6'(a);
            #0.001;
            samples++;
            if (unknown(rdata)) begin
                unknowns++;
                $display("UNKNOWN at %0.2f ns: rdata %b at address 0x%02h", $realtime, rdata, a);
            end
        end
    endtask

    bit all_cells_seen = 1'b0;

    always @(posedge clka)
        if (cal_sel === 7'b1111111 && ring_en === 1'b1)
            all_cells_seen = 1'b1;

    task automatic write_register(input logic [5:0] address, input logic [15:0] value);
        @(negedge clka);
        addr  = address;
        wdata = value;
        we    = 1'b1;
        @(negedge clka);
        we    = 1'b0;
    endtask

    //------------------------------------------------------------------
    // Reset asserted, then released, sampled after every clock edge
    //------------------------------------------------------------------
    initial begin
        #2 rst_n = 1'b0;
        #0.5 sample_outputs();

        repeat (2 * RESET_CYCLES) begin
            @(clka);
            #1 sample_outputs();
        end

        @(negedge clka);
        rst_n = 1'b1;

        repeat (2 * RELEASE_CYCLES) begin
            @(clka);
            #1 sample_outputs();
        end

        // two-ring mode with the shortest gate and settling, from the
        // all-cells ring to conversion
        write_register(GATE, 16'd1);
        write_register(SETTLE, 16'd0);
        write_register(CTRL, 16'h0003);
        repeat (2 * TWO_RING_CYCLES) begin
            @(clka);
            #1 sample_outputs();
        end
        if (!all_cells_seen)
            $fatal(1, "the all-cells ring never ran");

        if (samples != (1 + 2 * RESET_CYCLES + 2 * RELEASE_CYCLES + 2 * TWO_RING_CYCLES) * 65)
            $fatal(1, "%0d samples taken", samples);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
