//----------------------------------------------------------------------
// sequence_ctrl.sv  allot_ctrl in the sequence transient, via d_cosim
//----------------------------------------------------------------------
`timescale 1ns/1fs

// d_cosim passes one input and one output vector, first node the MSB.
module sequence_ctrl #(
    parameter int GATE   = 2,
    parameter int SETTLE = 4,
    parameter int WINDOW = 4
) (
    input  logic [9:0] sense,
    output logic [9:0] drive
);

    localparam logic [5:0] CTRL = 6'h00, STATUS = 6'h01, GATE_LENGTH = 6'h02;
    localparam logic [5:0] WINDOW_LENGTH = 6'h03, ZERO_WINDOW = 6'h04, SETTLE_LENGTH = 6'h05;
    localparam logic [5:0] RING_COUNT = 6'h08, CODE_COUNT = 6'h10, ZERO_COUNT = 6'h18;
    localparam logic [15:0] TWO_RING = 16'h0002;

    logic        rst_n, clka, ring_out;
    logic [7:1]  therm, cal_sel;
    logic        cal, zero, ring_en;
    logic [2:0]  code;
    logic [5:0]  addr;
    logic [15:0] wdata, rdata;
    logic        we;

    assign {rst_n, clka, ring_out, therm} = sense;
    assign drive = {cal, zero, ring_en, cal_sel};

    allot_ctrl ctrl (
        .clka, .rst_n, .therm, .ring_out,
        .cal, .zero, .ring_en, .cal_sel, .code,
        .addr, .wdata, .we, .rdata
    );

    //------------------------------------------------------------------
    // Host: shortest settings, two rings, then read the first window
    //------------------------------------------------------------------
    // A gate of a few cycles exercises the sequencer and the counter but
    // cannot calibrate. The register file leaves reset two cycles ahead of
    // the sequencer, so writes in the first cycles set the first ring's
    // gate, and the mode is taken when ring 0 stops.
    int file;

    task automatic write_register(input logic [5:0] address, input logic [15:0] value);
        @(negedge clka);
        addr  = address;
        wdata = value;
        we    = 1'b1;
        @(negedge clka);
        we    = 1'b0;
    endtask

    task automatic dump(input string name, input logic [5:0] address);
        addr = address;
        #0.001;
        $fdisplay(file, "%s = %0d", name, rdata);
    endtask

    // gate edges resampled in the ring domain, and the code windows
    realtime gate_open [8];
    realtime gate_close[8];
    realtime zero_open, window_open;
    bit      window_seen;

    always @(posedge ctrl.counter.gate_sync[1]) gate_open[ctrl.ring]  = $realtime;
    always @(negedge ctrl.counter.gate_sync[1]) gate_close[ctrl.ring] = $realtime;
    always @(posedge ctrl.count_zero) zero_open = $realtime;
    always @(posedge ctrl.count_window)
        if (!window_seen) begin
            window_open = $realtime;
            window_seen = 1'b1;
        end

    initial begin
        addr  = STATUS;
        wdata = '0;
        we    = 1'b0;
        wait (rst_n === 1'b1);
        write_register(GATE_LENGTH, 16'(GATE));
        write_register(CTRL, TWO_RING);
        write_register(SETTLE_LENGTH, 16'(SETTLE));
        write_register(ZERO_WINDOW, 16'(WINDOW));
        write_register(WINDOW_LENGTH, 16'(WINDOW));

        addr = STATUS;
        wait (rdata[15:8] != 8'd0);
        @(negedge clka);
        file = $fopen("counts.txt", "w");
        foreach (gate_open[k])
            if (k == 0 || k == 7) begin
                $fdisplay(file, "gate_open%0d = %.6f", k, gate_open[k]);
                $fdisplay(file, "gate_close%0d = %.6f", k, gate_close[k]);
            end
        $fdisplay(file, "zero_open = %.6f", zero_open);
        $fdisplay(file, "zero_cycles = %0d", WINDOW);
        $fdisplay(file, "window_open = %.6f", window_open);
        $fdisplay(file, "window_cycles = %0d", WINDOW);
        dump("m0", RING_COUNT);
        dump("m7", RING_COUNT + 6'd7);
        for (int k = 1; k <= 7; k++) begin
            dump($sformatf("n0_%0d", k), ZERO_COUNT + 6'(k));
            dump($sformatf("n%0d", k), CODE_COUNT + 6'(k));
        end
        $fdisplay(file, "written = %.6f", $realtime);
        $fclose(file);
        addr = STATUS;
    end

endmodule
