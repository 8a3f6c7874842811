//----------------------------------------------------------------------
// code_counts.sv  code stream and per-cell cycle counts
//----------------------------------------------------------------------
`timescale 1ns/1ps

module code_counts (
    input  logic             clka,
    input  logic             reset_n,
    input  logic [7:1]       therm,
    input  logic             count_zero,
    input  logic             count_window,
    input  logic             window_last,
    input  logic             restart,
    output logic [2:0]       code,
    output logic [7:1][15:0] window_counts,
    output logic [7:1][15:0] zero_counts,
    output logic             zero_done,
    output logic [7:0]       windows
);

    logic [7:1][15:0] running;
    logic [2:0]       ones;

    always_comb begin
        ones = '0;
        for (int k = 1; k <= 7; k++) ones = ones + {2'b00, therm[k]};
    end

    always_ff @(posedge clka or negedge reset_n) begin
        if (!reset_n) begin
            code          <= '0;
            running       <= '0;
            window_counts <= '0;
            zero_counts   <= '0;
            zero_done     <= 1'b0;
            windows       <= '0;
        end else begin
            code <= ones;

            // cells inserted in this cycle
            for (int k = 1; k <= 7; k++) begin
                if (!(count_zero || count_window))
                    running[k] <= '0;
                else if (!window_last)
                    running[k] <= running[k] + {15'd0, therm[k]};
                else begin
                    running[k] <= '0;
                    if (count_zero) zero_counts[k]   <= running[k] + {15'd0, therm[k]};
                    else            window_counts[k] <= running[k] + {15'd0, therm[k]};
                end
            end

            // status
            if (restart) begin
                zero_done <= 1'b0;
                windows   <= '0;
            end else if (window_last && count_zero) begin
                zero_done <= 1'b1;
            end else if (window_last && count_window) begin
                windows <= windows + 8'd1;
            end
        end
    end

endmodule
