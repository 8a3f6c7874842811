//----------------------------------------------------------------------
// allot_ctrl.sv  ALLOT control logic and register port
//----------------------------------------------------------------------
`timescale 1ns/1ps

module allot_ctrl (
    input  logic        clka,
    input  logic        rst_n,
    input  logic [7:1]  therm,
    input  logic        ring_out,
    output logic        cal,
    output logic        zero,
    output logic        ring_en,
    output logic [7:1]  cal_sel,
    output logic [2:0]  code,
    input  logic [5:0]  addr,
    input  logic [15:0] wdata,
    input  logic        we,
    output logic [15:0] rdata
);

    //------------------------------------------------------------------
    // Register map
    //------------------------------------------------------------------
    localparam logic [5:0] ADDR_CTRL        = 6'h00;
    localparam logic [5:0] ADDR_STATUS      = 6'h01;
    localparam logic [5:0] ADDR_GATE        = 6'h02;
    localparam logic [5:0] ADDR_WINDOW      = 6'h03;
    localparam logic [5:0] ADDR_ZERO_WINDOW = 6'h04;
    localparam logic [5:0] ADDR_SETTLE      = 6'h05;

    localparam logic [10:0] GATE_RESET     = 11'd1024;
    localparam logic [14:0] WINDOW_RESET   = 15'd48;
    localparam logic [7:0]  SETTLE_RESET   = 8'd16;
    localparam logic [7:0]  SETTLE_MINIMUM = 8'd4;

    logic             reset_n;
    logic [1:0]       reset_sync;
    logic             restart_request, restart;
    logic             two_ring;
    logic [10:0]      gate_length;
    logic [7:0]       settle_length;
    logic [15:1]      window_half, zero_half;
    logic             gate, ring_clear, store;
    logic [2:0]       ring;
    logic             count_zero, count_window, window_last;
    logic [7:0][14:0] periods;
    logic [7:1][15:0] window_counts, zero_counts;
    logic             zero_done;
    logic [7:0]       windows;
    logic [2:0]       bank, index;

    //------------------------------------------------------------------
    // Reset synchroniser
    //------------------------------------------------------------------
    always_ff @(posedge clka or negedge rst_n) begin
        if (!rst_n) reset_sync <= '0;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    //------------------------------------------------------------------
    // Register writes
    //------------------------------------------------------------------
    assign restart_request = we && (addr == ADDR_CTRL) && wdata[0];

    // The registers leave reset with RST_N itself, so a write on the first
    // rising edge after release is kept. Each holds its reset value until
    // written, so a late release cannot upset it.
    always_ff @(posedge clka or negedge rst_n) begin
        if (!rst_n) begin
            restart       <= 1'b0;
            two_ring      <= 1'b0;
            gate_length   <= GATE_RESET;
            window_half   <= WINDOW_RESET;
            zero_half     <= WINDOW_RESET;
            settle_length <= SETTLE_RESET;
        end else begin
            restart <= restart_request;
            if (we) begin
                // A length below the shortest is stored as the shortest,
                // which is then what reads back.
                case (addr)
                    ADDR_CTRL:        two_ring      <= wdata[1];
                    ADDR_GATE:        gate_length   <= (wdata[10:0] == '0) ? 11'd1 : wdata[10:0];
                    ADDR_WINDOW:      window_half   <= (wdata[15:1] == '0) ? 15'd1 : wdata[15:1];
                    ADDR_ZERO_WINDOW: zero_half     <= (wdata[15:1] == '0) ? 15'd1 : wdata[15:1];
                    ADDR_SETTLE:      settle_length <= (wdata[7:0] < SETTLE_MINIMUM) ? SETTLE_MINIMUM : wdata[7:0];
                    default: ;
                endcase
            end
        end
    end

    //------------------------------------------------------------------
    // Register reads
    //------------------------------------------------------------------
    assign bank  = addr[5:3];
    assign index = addr[2:0];

    always_comb begin
        rdata = '0;
        case (addr)
            ADDR_CTRL:        rdata = {14'd0, two_ring, 1'b0};
            ADDR_STATUS:      rdata = {windows, 6'd0, zero_done, cal | zero | restart};
            ADDR_GATE:        rdata = {5'd0, gate_length};
            ADDR_WINDOW:      rdata = {window_half, 1'b0};
            ADDR_ZERO_WINDOW: rdata = {zero_half, 1'b0};
            ADDR_SETTLE:      rdata = {8'd0, settle_length};
            default:
                if (bank == 3'd1)
                    rdata = {1'b0, periods[index]};
                else if (bank == 3'd2 && index != 3'd0)
                    rdata = window_counts[index];
                else if (bank == 3'd3 && index != 3'd0)
                    rdata = zero_counts[index];
        endcase
    end

    //------------------------------------------------------------------
    // Blocks
    //------------------------------------------------------------------
    cal_sequencer sequencer (
        .clka          (clka),
        .reset_n       (reset_n),
        .restart       (restart),
        .two_ring      (two_ring),
        .gate_length   (gate_length),
        .settle_length (settle_length),
        .zero_length   ({zero_half, 1'b0}),
        .window_length ({window_half, 1'b0}),
        .cal           (cal),
        .zero          (zero),
        .ring_en       (ring_en),
        .cal_sel       (cal_sel),
        .gate          (gate),
        .ring_clear    (ring_clear),
        .store         (store),
        .ring          (ring),
        .count_zero    (count_zero),
        .count_window  (count_window),
        .window_last   (window_last)
    );

    ring_counter counter (
        .clka       (clka),
        .reset_n    (reset_n),
        .ring_out   (ring_out),
        .ring_clear (ring_clear),
        .gate       (gate),
        .store      (store),
        .ring       (ring),
        .periods    (periods)
    );

    code_counts counts (
        .clka          (clka),
        .reset_n       (reset_n),
        .therm         (therm),
        .count_zero    (count_zero),
        .count_window  (count_window),
        .window_last   (window_last),
        .restart       (restart_request),
        .code          (code),
        .window_counts (window_counts),
        .zero_counts   (zero_counts),
        .zero_done     (zero_done),
        .windows       (windows)
    );

endmodule
