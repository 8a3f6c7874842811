//----------------------------------------------------------------------
// model_run.sv  calibration and conversion windows on allot_model
//----------------------------------------------------------------------
`timescale 1ns/1fs

module model_run;

    localparam int GATE        = 1024;
    localparam int IGNORED     = 16;
    localparam int ZERO_WINDOW = 96;

    logic       clka    = 1'b0;
    logic       cal     = 1'b1;
    logic       zero    = 1'b0;
    logic       ring_en = 1'b0;
    logic [7:1] cal_sel = '0;
    logic [7:1] therm;
    logic       ring_out;

    allot_model dut (
        .clka     (clka),
        .cal      (cal),
        .zero     (zero),
        .cal_sel  (cal_sel),
        .ring_en  (ring_en),
        .therm    (therm),
        .ring_out (ring_out)
    );

    //------------------------------------------------------------------
    // Clock and counters
    //------------------------------------------------------------------
    initial begin
        wait (dut.ready);
        forever #(dut.period * 0.5e9) clka = !clka;
    end

    bit gate = 1'b0;
    int ring_count;

    always @(posedge ring_out)
        if (gate)
            ring_count++;

    int  inserted [1:7];
    real peak;

    // therm is sampled on the rising edge, as the control logic samples it,
    // and the integrator is read at the strobe that follows
    task count_window(input int cycles);
        repeat (IGNORED) @(posedge clka);
        for (int k = 1; k <= 7; k++)
            inserted[k] = 0;
        peak = 0.0;
        repeat (cycles) begin
            @(posedge clka);
            inserted[1] += therm[1];
            inserted[2] += therm[2];
            inserted[3] += therm[3];
            inserted[4] += therm[4];
            inserted[5] += therm[5];
            inserted[6] += therm[6];
            inserted[7] += therm[7];
            @(negedge clka);
            if (dut.v > peak || -dut.v > peak)
                peak = dut.v > 0.0 ? dut.v : -dut.v;
        end
    endtask

    //------------------------------------------------------------------
    // Sequence
    //------------------------------------------------------------------
    string skew_path, count_path;
    int    window, skew_file, count_file;
    real   skew;
    int    rings [0:7];

    initial begin
        if (!$value$plusargs("skews=%s", skew_path) || !$value$plusargs("counts=%s", count_path)
                || !$value$plusargs("window=%d", window))
            $fatal(1, "usage: +params=FILE +skews=FILE +counts=FILE +window=N");
        if (window <= 0 || window % 2 != 0)
            $fatal(1, "window %0d must be a positive even count", window);
        skew_file = $fopen(skew_path, "r");
        if (skew_file == 0)
            $fatal(1, "%s: cannot open the skew list", skew_path);
        count_file = $fopen(count_path, "w");
        if (count_file == 0)
            $fatal(1, "%s: cannot write the counts", count_path);

        // the first skew is present from the start, as it is on the chip
        if ($fscanf(skew_file, "%f", skew) != 1)
            $fatal(1, "%s: no skew", skew_path);
        wait (dut.ready);
        dut.skew = skew;

        // rings, cell k alone
        repeat (2) @(negedge clka);
        for (int k = 0; k <= 7; k++) begin
            cal_sel <= k == 0 ? 7'b0 : 7'b1 << (k - 1);
            @(negedge clka) ring_en <= 1'b1;
            @(negedge clka) begin
                ring_count = 0;
                gate <= 1'b1;
            end
            repeat (GATE) @(negedge clka);
            gate    <= 1'b0;
            ring_en <= 1'b0;
            @(negedge clka) rings[k] = ring_count;
        end
        $fdisplay(count_file, "ring %0d %0d %0d %0d %0d %0d %0d %0d",
                  rings[0], rings[1], rings[2], rings[3], rings[4], rings[5], rings[6], rings[7]);

        // zero step
        cal  <= 1'b0;
        zero <= 1'b1;
        count_window(ZERO_WINDOW);
        $fdisplay(count_file, "zero %0d %0d %0d %0d %0d %0d %0d %0d %.6e", ZERO_WINDOW,
                  inserted[1], inserted[2], inserted[3], inserted[4], inserted[5], inserted[6], inserted[7], peak);

        // conversion, one window per skew
        do begin
            zero     <= 1'b0;
            dut.skew = skew;
            count_window(window);
            $fdisplay(count_file, "window %.6e %0d %0d %0d %0d %0d %0d %0d %0d %.6e", skew, window,
                      inserted[1], inserted[2], inserted[3], inserted[4], inserted[5], inserted[6], inserted[7], peak);
        end while ($fscanf(skew_file, "%f", skew) == 1);
        if (!$feof(skew_file))
            $fatal(1, "%s: unreadable skew", skew_path);

        $fclose(count_file);
        $finish;
    end

endmodule
