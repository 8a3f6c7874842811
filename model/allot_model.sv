//----------------------------------------------------------------------
// allot_model.sv  real-number model of allot_core
//----------------------------------------------------------------------
`timescale 1ns/1fs

module allot_model #(
    parameter string PARAMS = ""
) (
    input  logic       clka,
    input  logic       cal,
    input  logic       zero,
    input  logic [7:1] cal_sel,
    input  logic       ring_en,
    output logic [7:1] therm    = '0,
    output logic       ring_out = 1'b0
);

    // skew of CLKB against CLKA (s), set by the testbench
    real skew = 0.0;

    //------------------------------------------------------------------
    // Block parameters
    //------------------------------------------------------------------
    real period;
    real u      [1:7];
    real dref3, dref4;
    real zref3, zref4;
    real p      [0:7];
    real ring_start;
    real iup, idn, trst, ios;
    real cint, lambda;
    real th     [1:7];

    string path;
    string names  [$];
    real   values [$];
    bit    used   [$];
    bit    ready = 1'b0;

    task automatic read_file;
        string line, name, value_text, extra;
        real   value;
        int    fd, equals, number;

        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "%s: cannot open the parameter file", path);

        while ($fgets(line, fd) != 0) begin
            if (line.len() > 0 && line[line.len() - 1] == "\n")
                line = line.substr(0, line.len() - 2);
            number = $sscanf(line, "%s", name);
            if (number != 1 || name.substr(0, 0) == "#")
                continue;

            equals = -1;
            for (int i = 0; i < line.len(); i++)
                if (line[i] == "=" && equals < 0)
                    equals = i;
            if (equals < 1)
                $fatal(1, "%s: no 'name = value' in line '%s'", path, line);

            value_text = line.substr(equals + 1, line.len() - 1);
            if ($sscanf(line.substr(0, equals - 1), "%s%s", name, extra) != 1
                    || $sscanf(value_text, "%f%s", value, extra) != 1)
                $fatal(1, "%s: unreadable line '%s'", path, line);

            foreach (names[i])
                if (names[i] == name)
                    $fatal(1, "%s: %s given twice", path, name);
            names.push_back(name);
            values.push_back(value);
            used.push_back(1'b0);
        end
        $fclose(fd);
    endtask

    function automatic real fetch(input string name);
        foreach (names[i])
            if (names[i] == name) begin
                used[i] = 1'b1;
                return values[i];
            end
        $fatal(1, "%s: parameter %s is missing", path, name);
        return 0.0;
    endfunction

    initial begin
        path = PARAMS;
        if (path == "" && !$value$plusargs("params=%s", path))
            $fatal(1, "no parameter file: set PARAMS or +params=FILE");
        read_file();

        period     = fetch("period");
        dref3      = fetch("dref3");
        dref4      = fetch("dref4");
        zref3      = fetch("zref3");
        zref4      = fetch("zref4");
        ring_start = fetch("ring_start");
        iup        = fetch("iup");
        idn        = fetch("idn");
        trst       = fetch("trst");
        ios        = fetch("ios");
        cint       = fetch("cint");
        lambda     = fetch("lambda");
        p[0]       = fetch("p0");
        for (int k = 1; k <= 7; k++) begin
            u[k]  = fetch($sformatf("u%0d", k));
            p[k]  = fetch($sformatf("p%0d", k));
            th[k] = fetch($sformatf("th%0d", k));
        end

        foreach (names[i])
            if (!used[i])
                $fatal(1, "%s: unknown parameter %s", path, names[i]);
        if (!(period > 0.0) || !(cint > 0.0) || !(lambda >= 0.0 && lambda < 1.0))
            $fatal(1, "%s: period and cint must be positive and lambda in [0, 1)", path);
        for (int k = 0; k <= 7; k++)
            if (!(p[k] > 0.0))
                $fatal(1, "%s: ring period p%0d must be positive", path, k);
        if (!(ring_start > 0.0 && ring_start < 0.5 * p[0]))
            $fatal(1, "%s: ring_start must lie inside the first half period of the bare ring", path);

        ready = 1'b1;
    end

    //------------------------------------------------------------------
    // Line selects
    //------------------------------------------------------------------
    logic [7:1] select;
    assign select = cal ? cal_sel : therm;

    // unrolled, because Icarus runs the loop form about 1.5 times slower
    function real inserted(input logic [7:1] cells);
        inserted = (cells[1] ? u[1] : 0.0) + (cells[2] ? u[2] : 0.0)
                 + (cells[3] ? u[3] : 0.0) + (cells[4] ? u[4] : 0.0)
                 + (cells[5] ? u[5] : 0.0) + (cells[6] ? u[6] : 0.0)
                 + (cells[7] ? u[7] : 0.0);
    endfunction

    function real ring_period(input logic [7:1] cells);
        ring_period = p[0];
        for (int k = 1; k <= 7; k++)
            if (cells[k])
                ring_period += p[k] - p[0];
    endfunction

    //------------------------------------------------------------------
    // PFD, pump and integrator, rising edge
    //------------------------------------------------------------------
    real v     = 0.0;
    real error = 0.0;
    real reference;
    real charge;
    bit  held      = 1'b1;
    bit  alternate = 1'b0;

    // While ZERO is high CLKA takes CLKB's place in the reference path,
    // through the other leg of the zero mux, so the skew drops out and the
    // reference delays of that state apply.
    always @(posedge clka) begin
        if (zero)
            reference = alternate ? zref4 : zref3;
        else
            reference = skew + (alternate ? dref4 : dref3);
        alternate = !alternate;

        // CAL clears the PFD at once, but only a falling edge releases it
        if (!held && !cal) begin
            error  = reference - inserted(select);
            charge = iup * ((error > 0.0 ? error : 0.0) + trst)
                   - idn * ((error < 0.0 ? -error : 0.0) + trst)
                   + ios * period;
            v = (1.0 - lambda) * v + 2.0 * charge / cint;
        end
    end

    //------------------------------------------------------------------
    // Flash strobe, falling edge
    //------------------------------------------------------------------
    always @(negedge clka) begin
        held = cal;
        if (held)
            v = 0.0;
        therm <= {v > th[7], v > th[6], v > th[5], v > th[4], v > th[3], v > th[2], v > th[1]};
    end

    //------------------------------------------------------------------
    // Calibration ring
    //------------------------------------------------------------------
    // The first rising edge comes from RING_EN through the stop gate, so it
    // follows RING_EN by ring_start and sets the ring's phase to the gate.
    always begin
        ring_out = 1'b0;
        wait (cal && ring_en);
        fork : running
            begin
                #(ring_start * 1e9) ring_out = 1'b1;
                forever #(ring_period(select) * 0.5e9) ring_out = !ring_out;
            end
            wait (!(cal && ring_en));
        join_any
        disable running;
    end

endmodule
