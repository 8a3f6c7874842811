//----------------------------------------------------------------------
// accuracy_ctrl.sv  allot_ctrl in the accuracy transient, via d_cosim
//----------------------------------------------------------------------
`timescale 1ns/1fs

// d_cosim passes one input and one output vector, first node the MSB.
module accuracy_ctrl #(
    parameter int GATE = 2
) (
    input  logic [9:0] sense,
    output logic [9:0] drive
);

    localparam logic [5:0] STATUS = 6'h01, GATE_LENGTH = 6'h02;
    localparam logic [5:0] RING_COUNT = 6'h08, CODE_COUNT = 6'h10, ZERO_COUNT = 6'h18;

    logic       rst_n, clka, ring_out;
    logic [7:1] therm, cal_sel;
    logic       cal, zero, ring_en;
    logic [2:0] code;
    logic [5:0] addr;
    logic [15:0] wdata, rdata;
    logic       we;

    assign {rst_n, clka, ring_out, therm} = sense;
    assign drive = {cal, zero, ring_en, cal_sel};

    allot_ctrl ctrl (
        .clka, .rst_n, .therm, .ring_out,
        .cal, .zero, .ring_en, .cal_sel, .code,
        .addr, .wdata, .we, .rdata
    );

    //------------------------------------------------------------------
    // Host: short gate, then read the first conversion window
    //------------------------------------------------------------------
    // A gate of a few cycles exercises the sequencer and the counter but
    // cannot calibrate, so the bench takes tau_k from the RING_OUT periods.
    // The register file leaves reset two cycles ahead of the sequencer, so
    // a write in the first cycle sets the gate of the first ring.
    int file;

    task automatic write_register(input logic [5:0] address, input logic [15:0] value);
        @(negedge clka);
        addr  = address;
        wdata = value;
        we    = 1'b1;
        @(negedge clka);
        we    = 1'b0;
    endtask

    task automatic dump(input string name, input logic [5:0] base, input int first, input int last);
        for (int k = first; k <= last; k++) begin
            addr = base + 6'(k);
            #0.001;
            $fdisplay(file, "%s%0d = %0d", name, k, rdata);
        end
    endtask

    // gate edges in the CLKA domain, for the check of each count against
    // the RING_OUT edges of the waveform
    realtime gate_open [8];
    realtime gate_close[8];

    always @(posedge ctrl.gate) gate_open[ctrl.ring]  = $realtime;
    always @(negedge ctrl.gate) gate_close[ctrl.ring] = $realtime;

    initial begin
        addr  = STATUS;
        wdata = '0;
        we    = 1'b0;
        wait (rst_n === 1'b1);
        write_register(GATE_LENGTH, 16'(GATE));

        addr = STATUS;
        wait (rdata[15:8] != 8'd0);
        @(negedge clka);
        file = $fopen("counts.txt", "w");
        $fdisplay(file, "gate = %0d", GATE);
        for (int k = 0; k < 8; k++) begin
            $fdisplay(file, "gate_open%0d = %.6f", k, gate_open[k]);
            $fdisplay(file, "gate_close%0d = %.6f", k, gate_close[k]);
        end
        dump("m", RING_COUNT, 0, 7);
        dump("n0_", ZERO_COUNT, 1, 7);
        dump("n", CODE_COUNT, 1, 7);
        $fclose(file);
        addr = STATUS;
    end

endmodule
