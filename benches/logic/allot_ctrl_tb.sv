//----------------------------------------------------------------------
// allot_ctrl_tb.sv  self-checking testbench of allot_ctrl around allot_model
//----------------------------------------------------------------------
`timescale 1ns/1fs

module allot_ctrl_tb;

    //------------------------------------------------------------------
    // Design constants the bench holds the logic to
    //------------------------------------------------------------------
    localparam int TAIL_CYCLES     = 8;      // ring kept running after the gate
    localparam int SETTLE_RESET    = 16;     // codes ignored after CAL and ZERO
    localparam int SETTLE_MINIMUM  = 4;
    localparam int GATE_LONGEST    = 2047;
    localparam int COUNT_SLACK     = 4;      // ring periods, prescaled gate
    localparam int CYCLE_LIMIT     = 40000;
    localparam int WINDOWS_CHECKED = 3;
    localparam logic [7:1] ALL_CELLS = 7'b1111111;

    localparam logic [5:0] CTRL        = 6'h00;
    localparam logic [5:0] STATUS      = 6'h01;
    localparam logic [5:0] GATE        = 6'h02;
    localparam logic [5:0] WINDOW      = 6'h03;
    localparam logic [5:0] ZERO_WINDOW = 6'h04;
    localparam logic [5:0] SETTLE      = 6'h05;
    localparam logic [5:0] RING_COUNT  = 6'h08;
    localparam logic [5:0] CODE_COUNT  = 6'h10;
    localparam logic [5:0] ZERO_COUNT  = 6'h18;

    //------------------------------------------------------------------
    // Parameter file
    //------------------------------------------------------------------
    real clock_period;
    real ring_period [0:7];
    real all_cells_period;
    bit  ready = 1'b0;

    function automatic real parameter_value(input string path, input string wanted);
        string line, name, equals;
        real   value;
        int    fd;
        bit    found;

        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "%s: cannot open the parameter file", path);
        found = 1'b0;
        while ($fgets(line, fd) != 0) begin
            if ($sscanf(line, "%s %s %f", name, equals, value) == 3 && name == wanted && equals == "=") begin
                parameter_value = value;
                found = 1'b1;
            end
        end
        $fclose(fd);
        if (!found)
            $fatal(1, "%s: parameter %s is missing or unreadable", path, wanted);
    endfunction

    initial begin
        string path;

        if (!$value$plusargs("params=%s", path))
            $fatal(1, "no parameter file: give +params=FILE");
        clock_period = parameter_value(path, "period");
        for (int k = 0; k <= 7; k++)
            ring_period[k] = parameter_value(path, $sformatf("p%0d", k));
        if (!(clock_period > 0.0))
            $fatal(1, "%s: period must be positive", path);
        all_cells_period = ring_period[0];
        for (int k = 1; k <= 7; k++)
            all_cells_period += ring_period[k] - ring_period[0];
        ready = 1'b1;
    end

    //------------------------------------------------------------------
    // Clock, reset and the device under test
    //------------------------------------------------------------------
    logic        clka = 1'b0;
    logic        rst_n = 1'b0;
    logic [7:1]  therm, cal_sel;
    logic        ring_out, cal, zero, ring_en;
    logic [2:0]  code;
    logic [5:0]  addr = STATUS;
    logic [15:0] wdata = '0;
    logic [15:0] rdata;
    logic        we = 1'b0;

    initial begin
        wait (ready);
        forever #(clock_period * 0.5e9) clka = !clka;
    end

    allot_ctrl dut (
        .clka, .rst_n, .therm, .ring_out,
        .cal, .zero, .ring_en, .cal_sel, .code,
        .addr, .wdata, .we, .rdata
    );

    allot_model model (
        .clka, .cal, .zero, .cal_sel, .ring_en,
        .therm, .ring_out
    );

    //------------------------------------------------------------------
    // Failure log
    //------------------------------------------------------------------
    int failures = 0;

    task automatic fail(input string message);
        failures++;
        $display("FAIL at %0.1f ns: %s", $realtime, message);
    endtask

    //------------------------------------------------------------------
    // Settings the bench has written
    //------------------------------------------------------------------
    int gate_cycles   = 1024;
    int window_cycles = 96;
    int zero_cycles   = 96;
    int settle_cycles = SETTLE_RESET;
    bit two_ring      = 1'b0;
    real window_skew  = 200e-12;
    bit restart_asked = 1'b0;
    bit checking      = 1'b0;
    bit following     = 1'b1;

    //------------------------------------------------------------------
    // Bench state
    //------------------------------------------------------------------
    logic [7:1] last_sel;
    logic       last_cal, last_zero, last_ring_en;
    int         next_ring, ring, ring_start, zero_start, zero_end;
    bit         in_zero_step, converting;
    bit         all_cells_run = 1'b0;
    bit         ring_ran [0:7];

    // bench's own cycle counts
    logic [7:1] sample;
    int         position;
    bit         counted, last;
    int         zero_sum   [1:7];
    int         window_sum [1:7];
    int         window_last [1:7];
    int         windows_done = 0;
    bit         zero_ready   = 1'b0;

    // bench's own ring count inside the gate
    int         ring_edges [0:7];
    real        ring_expected [0:7];
    int         ring_exact [0:7];
    int         edges, edges_after;
    bit         gate_window;
    logic       reference_half, reference_quarter;
    logic [1:0] reference_sync;
    int         reference_count;

    //------------------------------------------------------------------
    // Controls change only on a falling edge
    //------------------------------------------------------------------
    realtime last_fall = -1.0;
    int      cycle = 0;
    int      release_cycle;

    always @(negedge clka) begin
        last_fall = $realtime;
        cycle++;
        if (cycle > CYCLE_LIMIT) begin
            fail($sformatf("cycle limit of %0d reached", CYCLE_LIMIT));
            finish();
        end

        // The gate opens on the second falling edge after RING_EN rises.
        if (checking && ring_en && cycle == ring_start + 1) begin
            gate_window = 1'b1;
            edges       = 0;
        end
        if (checking && ring_en && cycle == ring_start + 1 + gate_cycles) begin
            gate_window = 1'b0;
            edges_after = 0;
        end

        // Codes of the first window must differ from those of the ignored
        // cycles before it, or a window shifted by one cycle would go unseen.
        if (checking && converting && cycle == zero_end + 1)
            model.skew = -window_skew;
        if (checking && converting && cycle == zero_end + settle_cycles)
            model.skew = window_skew;

        // code of the last rising edge, once the logic is out of reset
        if (checking && cycle > release_cycle + 2 && code !== 3'($countones(sample)))
            fail($sformatf("code %0d for sampled therm %b", code, sample));
    end

    always @(cal or zero or ring_en or cal_sel)
        if (checking && $realtime != last_fall)
            fail($sformatf("control changed %0.3f ns after the falling edge (cal %b zero %b ring_en %b cal_sel %b)",
                           $realtime - last_fall, cal, zero, ring_en, cal_sel));

    //------------------------------------------------------------------
    // Sequence, sampled in the middle of each cycle
    //------------------------------------------------------------------
    function automatic logic [7:1] ring_select(input int index, input bit all_cells);
        if (all_cells && index == 7)
            return ALL_CELLS;
        return 7'((8'b1 << index) >> 1);
    endfunction

    always @(posedge clka) begin
        if (checking) begin
            if ($countones(cal_sel) > 1 && !(all_cells_run && cal_sel == ALL_CELLS))
                fail($sformatf("cal_sel %b selects more than one cell", cal_sel));
            if (ring_en && !cal)
                fail("ring_en high outside calibration");
            if (cal && zero)
                fail("cal and zero both high");
            if (cal_sel != last_sel && (ring_en || last_ring_en))
                fail($sformatf("cal_sel changed from %b to %b with the ring running", last_sel, cal_sel));

            // calibration starts again
            if (cal && !last_cal) begin
                if (!restart_asked)
                    fail("cal rose without a restart");
                next_ring    = 0;
                in_zero_step = 1'b0;
                converting   = 1'b0;
                following    = 1'b1;
            end

            // ring starts
            if (ring_en && !last_ring_en) begin
                if (restart_asked) begin
                    next_ring     = 0;
                    restart_asked = 1'b0;
                end
                if (next_ring == 0) begin
                    all_cells_run = 1'b0;
                    foreach (ring_ran[k]) ring_ran[k] = 1'b0;
                end
                if (next_ring > 7) begin
                    fail("a ninth ring started");
                end else if (cal_sel != ring_select(next_ring, all_cells_run) || last_sel != cal_sel) begin
                    fail($sformatf("ring %0d started with cal_sel %b, set a cycle before as %b",
                                   next_ring, cal_sel, last_sel));
                end
                ring       = next_ring;
                ring_start = cycle;
            end

            // ring stops
            if (!ring_en && last_ring_en) begin
                if (cycle - ring_start != 1 + gate_cycles + TAIL_CYCLES)
                    fail($sformatf("ring %0d ran %0d cycles, not %0d", ring, cycle - ring_start,
                                   1 + gate_cycles + TAIL_CYCLES));
                // Every increment must have reached the count before the
                // ring stops, or a slow ring loses the end of its gate.
                if (reference_sync !== 2'b00)
                    fail($sformatf("ring %0d stopped %0d ring periods after its gate, before the count settled",
                                   ring, edges_after));
                if (ring <= 7) begin
                    ring_edges[ring]    = edges;
                    ring_expected[ring] = gate_cycles * clock_period
                                        / ((all_cells_run && ring == 7) ? all_cells_period : ring_period[ring]);
                    ring_exact[ring]    = 4 * reference_count;
                    ring_ran[ring]      = 1'b1;
                end
                if (ring == 0) begin
                    all_cells_run = two_ring;
                    next_ring     = two_ring ? 7 : 1;
                end else begin
                    next_ring = ring + 1;
                end
            end

            // zero step
            if (!cal && last_cal) begin
                if (!zero)
                    fail("cal fell without zero rising on the same edge");
                if (next_ring != 8)
                    fail($sformatf("cal fell after %0d rings", next_ring));
                if (last_ring_en)
                    fail("cal fell with the ring running");
                in_zero_step = 1'b1;
                zero_start   = cycle;
            end else if (zero && !last_zero) begin
                fail("zero rose without cal falling");
            end

            if (!zero && last_zero) begin
                if (!cal && cycle - zero_start != settle_cycles + zero_cycles)
                    fail($sformatf("zero held %0d cycles, not %0d", cycle - zero_start, settle_cycles + zero_cycles));
                in_zero_step = 1'b0;
                converting   = !cal;
                zero_end     = cycle;
            end
        end

        // codes, positions counted from the first rising edge after CAL or ZERO falls
        sample = therm;

        if (checking && cal) begin
            zero_ready   = 1'b0;
            windows_done = 0;
        end

        counted = 1'b0;
        last    = 1'b0;

        if (checking && in_zero_step) begin
            position = cycle - zero_start + 1;
            counted  = position > settle_cycles && position <= settle_cycles + zero_cycles;
            last     = position == settle_cycles + zero_cycles;
            if (position == settle_cycles + 1)
                foreach (zero_sum[k]) zero_sum[k] = 0;
            if (position > settle_cycles && position <= settle_cycles + zero_cycles)
                foreach (zero_sum[k]) zero_sum[k] += sample[k];
            if (position == settle_cycles + zero_cycles)
                zero_ready = 1'b1;
        end

        if (checking && converting) begin
            position = cycle - zero_end + 1;
            counted  = position > settle_cycles;
            last     = counted && (position - settle_cycles) % window_cycles == 0;
            if (position > settle_cycles) begin
                if ((position - settle_cycles - 1) % window_cycles == 0)
                    foreach (window_sum[k]) window_sum[k] = 0;
                foreach (window_sum[k]) window_sum[k] += sample[k];
                if ((position - settle_cycles) % window_cycles == 0) begin
                    foreach (window_sum[k]) window_last[k] = window_sum[k];
                    windows_done = windows_done + 1;
                end
            end
        end

        // The window flags inside code_counts are checked too, because the
        // loop may repeat its codes so that a shifted window counts the same.
        if (checking && following && cycle > release_cycle + 2
                && ({dut.counts.count_zero || dut.counts.count_window, dut.counts.window_last} !== {counted, last}))
            fail($sformatf("code_counts counts %b (last %b) where the bench counts %b (last %b)",
                           dut.counts.count_zero || dut.counts.count_window, dut.counts.window_last, counted, last));

        last_sel     = cal_sel;
        last_cal     = cal;
        last_zero    = zero;
        last_ring_en = ring_en;
    end

    always @(posedge ring_out)
        if (gate_window)
            edges++;
        else
            edges_after++;

    //------------------------------------------------------------------
    // Exact ring count
    //------------------------------------------------------------------
    // A prescaler and a two-flop gate resampler of the bench's own, restarted
    // with each ring, give the count that the product must store exactly.
    // Their flops update as nonblocking assignments, so a ring edge that
    // lands on a CLKA edge resolves as it does in the product.
    always @(posedge ring_en) begin
        reference_half    = 1'b0;
        reference_quarter = 1'b0;
        reference_sync    = 2'b00;
        reference_count   = 0;
    end

    always @(posedge ring_out)
        reference_half <= !reference_half;

    always @(posedge reference_half)
        reference_quarter <= !reference_quarter;

    always @(posedge reference_quarter) begin
        if (reference_sync[1])
            reference_count <= reference_count + 1;
        reference_sync <= {reference_sync[0], gate_window};
    end

    // stored counts may change only once the ring has stopped
    always @(dut.counter.stored)
        if (checking && (ring_en || last_ring_en))
            fail("a ring count was stored with the ring running");

    //------------------------------------------------------------------
    // Register port
    //------------------------------------------------------------------
    task automatic write_register(input logic [5:0] address, input logic [15:0] value);
        @(negedge clka);
        addr  = address;
        wdata = value;
        we    = 1'b1;
        @(negedge clka);
        we    = 1'b0;
        addr  = STATUS;
    endtask

    task automatic read_register(input logic [5:0] address, output logic [15:0] value);
        addr  = address;
        #0.01;
        value = rdata;
    endtask

    task automatic expect_register(input logic [5:0] address, input int expected, input string what);
        logic [15:0] value;

        read_register(address, value);
        if (value !== 16'(expected))
            fail($sformatf("%s: register 0x%02h reads %0d, not %0d", what, address, value, expected));
    endtask

    task automatic wait_status(input int bit_index, input int limit, input string what, output bit seen);
        logic [15:0] value;

        seen = 1'b0;
        for (int i = 0; i < limit && !seen; i++) begin
            @(negedge clka);
            read_register(STATUS, value);
            seen = value[bit_index];
            if (!value[1] && !value[0])
                fail($sformatf("STATUS reads 0x%04h before the zero step is done", value));
        end
        if (!seen)
            fail($sformatf("%s not reached within %0d cycles", what, limit));
    endtask

    //------------------------------------------------------------------
    // Checks of a finished calibration
    //------------------------------------------------------------------
    function automatic int calibration_limit;
        return (two_ring ? 2 : 8) * (gate_cycles + TAIL_CYCLES + 4) + settle_cycles + zero_cycles + 200;
    endfunction

    task automatic check_calibration(input string run);
        logic [15:0] value;
        real         difference;
        string       text;
        bit          expected_ran;

        @(negedge clka);
        if (!zero_ready)
            fail($sformatf("%s: the bench saw no complete zero step", run));

        // Ring counts. Rings left out by two-ring mode keep the counts of
        // the last calibration that ran them.
        for (int k = 0; k <= 7; k++) begin
            expected_ran = !two_ring || k == 0 || k == 7;
            if (ring_ran[k] != expected_ran)
                fail($sformatf("%s: ring %0d %s", run, k, ring_ran[k] ? "ran in two-ring mode" : "did not run"));
            read_register(RING_COUNT + 6'(k), value);
            if (value !== 16'(ring_exact[k]))
                fail($sformatf("%s: M_%0d = %0d, the bench's ring-domain count is %0d", run, k, value, ring_exact[k]));
            if (!ring_ran[k])
                continue;
            if (value > ring_edges[k] + COUNT_SLACK || value + COUNT_SLACK < ring_edges[k])
                fail($sformatf("%s: M_%0d = %0d against %0d RING_OUT edges in the gate", run, k, value, ring_edges[k]));
            difference = value - ring_expected[k];
            if (difference > COUNT_SLACK || difference < -COUNT_SLACK)
                fail($sformatf("%s: M_%0d = %0d against %0.2f periods of the model's ring", run, k, value,
                               ring_expected[k]));
            $display("%s: M_%0d = %0d, exact %0d, edges %0d, model %0.2f", run, k, value, ring_exact[k],
                     ring_edges[k], ring_expected[k]);
        end

        // zero step
        for (int k = 1; k <= 7; k++) begin
            read_register(ZERO_COUNT + 6'(k), value);
            if (value !== 16'(zero_sum[k]))
                fail($sformatf("%s: n0_%0d = %0d, the bench counted %0d", run, k, value, zero_sum[k]));
        end
        text = "";
        for (int k = 1; k <= 7; k++)
            text = {text, $sformatf(" %0d", zero_sum[k])};
        $display("%s: n0 =%s", run, text);
    endtask

    task automatic check_windows(input string run);
        logic [15:0] value;
        int          seen, checked, total;
        string       text;

        checked = 0;
        seen    = 0;
        total   = 0;
        while (checked < WINDOWS_CHECKED && total < (WINDOWS_CHECKED + 2) * (window_cycles + settle_cycles)) begin
            @(negedge clka);
            total++;
            read_register(STATUS, value);
            if (value[1:0] != 2'b10)
                fail($sformatf("%s: STATUS reads 0x%04h in conversion", run, value));
            if (value[15:8] != 8'(seen)) begin
                seen = value[15:8];
                if (seen != windows_done)
                    fail($sformatf("%s: STATUS counts %0d windows, the bench %0d", run, seen, windows_done));
                for (int k = 1; k <= 7; k++) begin
                    read_register(CODE_COUNT + 6'(k), value);
                    if (value !== 16'(window_last[k]))
                        fail($sformatf("%s: window %0d: n_%0d = %0d, the bench counted %0d", run, seen, k, value,
                                       window_last[k]));
                end
                text = "";
                for (int k = 1; k <= 7; k++)
                    text = {text, $sformatf(" %0d", window_last[k])};
                $display("%s: window %0d: n =%s", run, seen, text);
                checked++;
            end
        end
        if (checked < WINDOWS_CHECKED)
            fail($sformatf("%s: %0d of %0d conversion windows seen", run, checked, WINDOWS_CHECKED));
    endtask

    task automatic calibrate_and_convert(input string run);
        bit seen;

        wait_status(1, calibration_limit(), $sformatf("%s: zero step", run), seen);
        if (seen) begin
            check_calibration(run);
            check_windows(run);
        end
    endtask

    // The restart strobe is written with the mode bit, which CTRL stores too.
    task automatic restart_calibration;
        restart_asked = 1'b1;
        write_register(CTRL, two_ring ? 16'h0003 : 16'h0001);
    endtask

    //------------------------------------------------------------------
    // Test sequence
    //------------------------------------------------------------------
    task automatic finish;
        $display("failures = %0d", failures);
        $finish;
    endtask

    initial begin
        wait (ready);
        #1 model.skew = window_skew;
        repeat (4) @(negedge clka);
        rst_n         = 1'b1;
        release_cycle = cycle;

        // reset values
        @(negedge clka);
        checking      = 1'b1;
        restart_asked = 1'b0;
        last_cal      = cal;
        expect_register(CTRL,        0,            "reset");
        expect_register(STATUS,      1,            "reset");
        expect_register(GATE,        1024,         "reset");
        expect_register(WINDOW,      96,           "reset");
        expect_register(ZERO_WINDOW, 96,           "reset");
        expect_register(SETTLE,      SETTLE_RESET, "reset");
        for (int k = 0; k <= 7; k++)
            expect_register(RING_COUNT + 6'(k), 0, "reset");
        for (int k = 1; k <= 7; k++) begin
            expect_register(CODE_COUNT + 6'(k), 0, "reset");
            expect_register(ZERO_COUNT + 6'(k), 0, "reset");
        end
        for (int a = 6'h20; a <= 6'h3f; a++)
            expect_register(6'(a), 0, "unused address");
        expect_register(6'h06, 0, "unused address");
        expect_register(6'h07, 0, "unused address");
        expect_register(6'h10, 0, "unused address");
        expect_register(6'h18, 0, "unused address");
        if (cal !== 1'b1)
            fail("cal is not high after reset");

        // eight rings with the settings of reset, then conversion
        calibrate_and_convert("reset settings");

        // Register writes, read back. A window length written during
        // conversion applies to the window in progress, so the bench stops
        // following the windows until the restart.
        following = 1'b0;
        write_register(GATE, 0);
        expect_register(GATE, 1, "GATE write of 0");
        write_register(GATE, 16);
        expect_register(GATE, 16, "GATE write");
        write_register(WINDOW, 41);
        expect_register(WINDOW, 40, "WINDOW write of an odd value");
        write_register(ZERO_WINDOW, 32);
        expect_register(ZERO_WINDOW, 32, "ZERO_WINDOW write");
        write_register(SETTLE, 0);
        expect_register(SETTLE, SETTLE_MINIMUM, "SETTLE write of 0");
        write_register(SETTLE, 3);
        expect_register(SETTLE, SETTLE_MINIMUM, "SETTLE write of 3");
        write_register(SETTLE, 16'h0105);
        expect_register(SETTLE, 5, "SETTLE write of 0x0105");
        expect_register(GATE, 16, "GATE after other writes");

        // the mode bit alone, with the free bit 2, restarts nothing
        write_register(CTRL, 16'h0006);
        expect_register(CTRL, 2, "CTRL write of TWO_RING");
        repeat (3) @(negedge clka);
        if (cal !== 1'b0)
            fail("cal rose after a CTRL write without the restart bit");
        write_register(CTRL, 16'h0000);
        expect_register(CTRL, 0, "CTRL write of 0");

        gate_cycles   = 16;
        window_cycles = 40;
        zero_cycles   = 32;
        settle_cycles = 5;

        // eight rings, restarted in conversion, then again inside ring 3
        window_skew = -300e-12;
        model.skew  = window_skew;
        restart_calibration();
        #0.01;
        if (cal !== 1'b1)
            fail("cal not high one cycle after the CTRL write");
        expect_register(STATUS, 1, "STATUS after restart");

        for (int i = 0; i < 200 && !(ring_en && cal_sel[3]); i++)
            @(negedge clka);
        if (!(ring_en && cal_sel[3]))
            fail("ring 3 of the short gate never ran");
        restart_calibration();
        calibrate_and_convert("short gate");

        // two rings with the shortest settings, restarted inside the
        // all-cells ring
        following = 1'b0;
        write_register(GATE, 1);
        write_register(WINDOW, 0);
        expect_register(WINDOW, 2, "WINDOW write of 0");
        write_register(ZERO_WINDOW, 2);
        write_register(SETTLE, 2);
        expect_register(SETTLE, SETTLE_MINIMUM, "SETTLE write of 2");
        gate_cycles   = 1;
        window_cycles = 2;
        zero_cycles   = 2;
        settle_cycles = SETTLE_MINIMUM;
        two_ring      = 1'b1;
        window_skew   = 100e-12;
        model.skew    = window_skew;

        restart_calibration();
        expect_register(CTRL, 2, "CTRL write of TWO_RING and restart");
        for (int i = 0; i < 200 && !(ring_en && cal_sel == ALL_CELLS); i++)
            @(negedge clka);
        if (!(ring_en && cal_sel == ALL_CELLS))
            fail("the all-cells ring never ran");
        restart_calibration();
        calibrate_and_convert("two rings, shortest settings");

        // two rings with the longest gate, the 1 GHz case of the fast file
        following = 1'b0;
        write_register(GATE, GATE_LONGEST);
        expect_register(GATE, GATE_LONGEST, "GATE write of the longest gate");
        write_register(WINDOW, 96);
        write_register(ZERO_WINDOW, 96);
        write_register(SETTLE, 9);
        gate_cycles   = GATE_LONGEST;
        window_cycles = 96;
        zero_cycles   = 96;
        settle_cycles = 9;
        window_skew   = 250e-12;
        model.skew    = window_skew;
        restart_calibration();
        calibrate_and_convert("two rings, longest gate");
        expect_register(CTRL, 2, "CTRL after the two-ring calibration");

        finish();
    end

endmodule
