//----------------------------------------------------------------------
// model_run.sv  allot_ctrl calibrating and converting on allot_model
//----------------------------------------------------------------------
`timescale 1ns/1fs

module model_run;

    localparam int GATE        = 1024;
    localparam int SETTLE      = 16;
    localparam int ZERO_WINDOW = 96;

    localparam logic [5:0] ADDR_STATUS      = 6'h01;
    localparam logic [5:0] ADDR_GATE        = 6'h02;
    localparam logic [5:0] ADDR_WINDOW      = 6'h03;
    localparam logic [5:0] ADDR_ZERO_WINDOW = 6'h04;
    localparam logic [5:0] ADDR_SETTLE      = 6'h05;
    localparam logic [5:0] ADDR_RING_COUNT  = 6'h08;
    localparam logic [5:0] ADDR_CODE_COUNT  = 6'h10;
    localparam logic [5:0] ADDR_ZERO_COUNT  = 6'h18;

    logic        clka  = 1'b0;
    logic        rst_n = 1'b0;
    logic        cal, zero, ring_en, ring_out;
    logic [7:1]  cal_sel, therm;
    logic [2:0]  code;
    logic [5:0]  addr  = ADDR_STATUS;
    logic [15:0] wdata = '0;
    logic [15:0] rdata;
    logic        we    = 1'b0;

    allot_model dut (
        .clka     (clka),
        .cal      (cal),
        .zero     (zero),
        .cal_sel  (cal_sel),
        .ring_en  (ring_en),
        .therm    (therm),
        .ring_out (ring_out)
    );

    allot_ctrl ctrl (
        .clka     (clka),
        .rst_n    (rst_n),
        .therm    (therm),
        .ring_out (ring_out),
        .cal      (cal),
        .zero     (zero),
        .ring_en  (ring_en),
        .cal_sel  (cal_sel),
        .code     (code),
        .addr     (addr),
        .wdata    (wdata),
        .we       (we),
        .rdata    (rdata)
    );

    //------------------------------------------------------------------
    // Clock and integrator peak
    //------------------------------------------------------------------
    initial begin
        wait (dut.ready);
        forever #(dut.period * 0.5e9) clka = !clka;
    end

    // Each record holds the peak since the record before it, settling
    // cycles included.
    real peak = 0.0;

    always @(negedge clka)
        if (!cal && (dut.v > peak || -dut.v > peak))
            peak = dut.v > 0.0 ? dut.v : -dut.v;

    //------------------------------------------------------------------
    // Time-out and register port
    //------------------------------------------------------------------
    int cycle = 0;
    int cycle_limit;

    always @(posedge clka) begin
        cycle++;
        if (cycle > cycle_limit)
            $fatal(1, "no result after %0d cycles", cycle_limit);
    end

    task automatic write_register(input logic [5:0] address, input int value);
        @(negedge clka);
        addr  = address;
        wdata = 16'(value);
        we    = 1'b1;
        @(negedge clka);
        we    = 1'b0;
        addr  = ADDR_STATUS;
    endtask

    task automatic read_register(input logic [5:0] address, output int value);
        addr = address;
        #0.01;
        value = rdata;
        addr  = ADDR_STATUS;
    endtask

    // Waits for the rising edge that closes a window, read from STATUS
    // just after it, so that the counts of that window can be read at once.
    int windows_seen = 0;

    task automatic wait_window;
        int status;
        do begin
            @(posedge clka);
            #0.01;
            read_register(ADDR_STATUS, status);
        end while (status[15:8] == windows_seen);
        windows_seen = status[15:8];
    endtask

    // Icarus drops an output argument bound to an element of a module's
    // array, so each count passes through a local first.
    int counts [1:7];

    task automatic read_counts(input logic [5:0] bank);
        int value;
        for (int k = 1; k <= 7; k++) begin
            read_register(bank + 6'(k), value);
            counts[k] = value;
        end
    endtask

    //------------------------------------------------------------------
    // Sequence
    //------------------------------------------------------------------
    string skew_path, count_path;
    int    window, skew_file, count_file, status;
    real   skew;
    int    rings [0:7];

    initial begin
        if (!$value$plusargs("skews=%s", skew_path) || !$value$plusargs("counts=%s", count_path)
                || !$value$plusargs("window=%d", window))
            $fatal(1, "usage: +params=FILE +skews=FILE +counts=FILE +window=N");
        if (window <= 0 || window % 2 != 0 || window > 65534)
            $fatal(1, "window %0d must be a positive even count of at most 65534", window);
        skew_file = $fopen(skew_path, "r");
        if (skew_file == 0)
            $fatal(1, "%s: cannot open the skew list", skew_path);
        count_file = $fopen(count_path, "w");
        if (count_file == 0)
            $fatal(1, "%s: cannot write the counts", count_path);
        cycle_limit = 8 * (GATE + 16) + 4 * SETTLE + ZERO_WINDOW + window + 100;

        // the first skew is present from the start, as it is on the chip
        if ($fscanf(skew_file, "%f", skew) != 1)
            $fatal(1, "%s: no skew", skew_path);
        wait (dut.ready);
        dut.skew = skew;

        // reset, then the lengths while the sequencer starts ring 0
        repeat (2) @(negedge clka);
        rst_n = 1'b1;
        write_register(ADDR_GATE, GATE);
        write_register(ADDR_SETTLE, SETTLE);
        write_register(ADDR_ZERO_WINDOW, ZERO_WINDOW);
        write_register(ADDR_WINDOW, window);

        // rings and zero step
        do begin
            @(posedge clka);
            #0.01;
            read_register(ADDR_STATUS, status);
        end while (!status[1]);
        for (int k = 0; k <= 7; k++) begin
            read_register(ADDR_RING_COUNT + 6'(k), status);
            rings[k] = status;
        end
        read_counts(ADDR_ZERO_COUNT);
        $fdisplay(count_file, "ring %0d %0d %0d %0d %0d %0d %0d %0d",
                  rings[0], rings[1], rings[2], rings[3], rings[4], rings[5], rings[6], rings[7]);
        $fdisplay(count_file, "zero %0d %0d %0d %0d %0d %0d %0d %0d %.6e", ZERO_WINDOW,
                  counts[1], counts[2], counts[3], counts[4], counts[5], counts[6], counts[7], peak);
        peak = 0.0;

        // Conversion, one window per skew. The logic's windows follow each
        // other, so each new skew gets a window of SETTLE cycles whose
        // counts are dropped, written as the window length while it runs.
        forever begin
            cycle_limit = cycle + 2 * (SETTLE + window) + 100;
            wait_window();
            read_counts(ADDR_CODE_COUNT);
            $fdisplay(count_file, "window %.6e %0d %0d %0d %0d %0d %0d %0d %0d %.6e", skew, window,
                      counts[1], counts[2], counts[3], counts[4], counts[5], counts[6], counts[7], peak);
            peak = 0.0;
            if ($fscanf(skew_file, "%f", skew) != 1)
                break;

            dut.skew = skew;
            write_register(ADDR_WINDOW, SETTLE);
            wait_window();
            write_register(ADDR_WINDOW, window);
        end
        if (!$feof(skew_file))
            $fatal(1, "%s: unreadable skew", skew_path);

        $fclose(count_file);
        $finish;
    end

endmodule
