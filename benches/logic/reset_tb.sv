//----------------------------------------------------------------------
// reset_tb.sv  unknown outputs of allot_ctrl after reset
//----------------------------------------------------------------------
`timescale 1ns/1ps

module reset_tb;

    localparam int RESET_CYCLES   = 4;
    localparam int RELEASE_CYCLES = 12;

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

        if (samples != (1 + 2 * RESET_CYCLES + 2 * RELEASE_CYCLES) * 65)
            $fatal(1, "%0d samples taken", samples);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
