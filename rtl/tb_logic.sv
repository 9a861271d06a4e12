// ---------------------------------------------------------------------
// tb_logic.sv    trim search around the channel model, under Verilator
// ---------------------------------------------------------------------

`timescale 1ns / 1ps

module tb_logic;

    reg        clk   = 1'b0;
    reg        rst_n = 1'b0;
    real       x     = 0.0;
    real       vdd   = 1.8;
    real       out_v;
    wire       cmp;
    wire [5:0] trim;
    wire       cal, ca_rst, int_rst, strobe, settle, cal_done;

    sam_ctrl logic_core (
        .clk      (clk),
        .rst_n    (rst_n),
        .cmp      (cmp),
        .trim     (trim),
        .cal      (cal),
        .ca_rst   (ca_rst),
        .int_rst  (int_rst),
        .strobe   (strobe),
        .settle   (settle),
        .cal_done (cal_done)
    );

    sam_channel channel (
        .clk     (clk),
        .trim    (trim),
        .cal     (cal),
        .ca_rst  (ca_rst),
        .int_rst (int_rst),
        .strobe  (strobe),
        .cmp     (cmp),
        .x       (x),
        .vdd     (vdd),
        .out_v   (out_v)
    );

    // -----------------------------------------------------------------
    // Clock
    // -----------------------------------------------------------------
    // One clock period is two excitation phases of the model, and the supply
    // sits at the model's own DC value, so no ripple enters. A hold clears
    // clock_run an eighth of a period away from any generator step, so the
    // two never race.
    real period = 2000.0;
    bit  clock_run = 1'b1;

    initial begin
        #1.0;
        period = 2.0 * channel.half_period_ns;
        vdd    = channel.vdd_dc;
        forever begin
            #(period / 2.0);
            if (clock_run)
                clk = ~clk;
        end
    end

    task automatic next_rise();
        @(posedge clk);
        #(period / 8.0);
    endtask

    task automatic hold_clock(input bit high, input integer periods);
        if (!high) begin
            @(negedge clk);
            #(period / 8.0);
        end
        clock_run = 1'b0;
        #(periods * period);
        clock_run = 1'b1;
    endtask

    // -----------------------------------------------------------------
    // Checks
    // -----------------------------------------------------------------
    integer checks   = 0;
    integer failures = 0;

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL %s", what);
        end
    endtask

    // -----------------------------------------------------------------
    // Figures of the model
    // -----------------------------------------------------------------
    function automatic real cal_input_ff(input integer code);
        return channel.cal_offset_ff + channel.offset_ff + channel.unit_ff * real'(code - 32);
    endfunction

    function automatic real op_input_ff(input integer code);
        return channel.op_offset_ff + channel.offset_ff + channel.unit_ff * real'(code - 32);
    endfunction

    function automatic integer ideal_code();
        integer code;
        code = 0;
        for (int c = 0; c < 64; c++)
            if (cal_input_ff(c) <= 0.0)
                code = c;
        return code;
    endfunction

    // The search would have gone past either end of the array
    function automatic bit clamped(input integer code);
        return (code == 63 && cal_input_ff(64) <= 0.0) || (code == 0 && cal_input_ff(0) > 0.0);
    endfunction

    // Settled output in operation, referred to the input
    function automatic real output_ff();
        return (out_v - channel.int_offset_v) / (channel.int_gain * vdd / (2.0 * channel.cf_ff));
    endfunction

    // Decision threshold of a code: the offset at which its trial input is zero
    function automatic real threshold_ff(input integer code);
        return -(channel.cal_offset_ff + channel.unit_ff * real'(code - 32));
    endfunction

    // -----------------------------------------------------------------
    // Reset and release
    // -----------------------------------------------------------------
    task automatic assert_reset(input string label);
        rst_n = 1'b0;
        #1.0;
        check(trim === 6'd0 && cal === 1'b1 && ca_rst === 1'b1 && int_rst === 1'b1 &&
              strobe === 1'b0 && settle === 1'b1 && cal_done === 1'b0,
              $sformatf("%s: outputs after reset %b %b %b %b %b %b %b", label, trim, cal, ca_rst,
                        int_rst, strobe, settle, cal_done));
    endtask

    // Ends just after the first rising edge after release
    task automatic release_reset(input real phase);
        repeat (3) @(posedge clk);
        #(phase * period);
        rst_n = 1'b1;
        next_rise();
    endtask

    // -----------------------------------------------------------------
    // One calibration from reset, then operation at x = 0
    // -----------------------------------------------------------------
    // The clock can be held once, for whole periods, after a chosen rising
    // edge (counted from the first one after release), either at once (high)
    // or after the falling edge that follows (low).
    localparam integer DONE_EDGE  = 64;
    localparam integer EDGE_LIMIT = 100;

    integer settle_edges;

    task automatic calibrate(input string label, input real offset, input real phase,
                             input integer hold_edge, input bit hold_high,
                             input integer hold_periods);
        integer edges, code, expected;
        real    residual, settled;

        @(posedge clk);
        #(0.3 * period);
        assert_reset(label);
        channel.offset_ff = offset;
        x = 0.0;
        release_reset(phase);

        // Search
        edges = 0;
        while (cal_done !== 1'b1 && edges < EDGE_LIMIT) begin
            if (edges == hold_edge)
                hold_clock(hold_high, hold_periods);
            next_rise();
            edges++;
        end

        if (cal_done !== 1'b1) begin
            check(1'b0, $sformatf("%s: no cal_done within %0d rising edges", label, EDGE_LIMIT));
            return;
        end
        check(edges == DONE_EDGE,
              $sformatf("%s: cal_done %0d rising edges after the first, expected %0d", label, edges,
                        DONE_EDGE));
        check(cal === 1'b0 && settle === 1'b0 && ca_rst === 1'b0 && int_rst === 1'b0,
              $sformatf("%s: cal %b settle %b ca_rst %b int_rst %b at cal_done", label, cal, settle,
                        ca_rst, int_rst));

        code     = integer'(trim);
        expected = ideal_code();
        check(code == expected, $sformatf("%s: code %0d, ideal %0d", label, code, expected));

        // Operation
        repeat (settle_edges) next_rise();
        check(integer'(trim) == code && cal_done === 1'b1 && cal === 1'b0,
              $sformatf("%s: trim %0d cal_done %b cal %b in operation, code was %0d", label, trim,
                        cal_done, cal, code));

        // A point on a threshold leaves exactly half a unit, so the residual's limit
        // carries a part in 1e9 for rounding. Twenty time constants leave a tail well
        // inside the 0.1 % of a unit allowed on the settled output.
        if (!clamped(code)) begin
            residual = op_input_ff(code);
            settled  = output_ff();
            check(residual <= channel.unit_ff * 0.500000001 &&
                  residual >= -channel.unit_ff * 0.500000001,
                  $sformatf("%s: residual %0.3f fF at code %0d, unit %0.3f fF", label, residual,
                            code, channel.unit_ff));
            check(settled <= channel.unit_ff * 0.501 && settled >= -channel.unit_ff * 0.501,
                  $sformatf("%s: settled output %0.3f fF at the input, code %0d", label, settled,
                            code));
        end
    endtask

    // -----------------------------------------------------------------
    // Reset in the middle of a trial, then a full calibration
    // -----------------------------------------------------------------
    // Trial k (bit 5 - k) starts on rising edge 10 + 9k. Its resets are high
    // in the first half period, and the strobe in the last.
    task automatic interrupt(input string label, input integer trial, input real position,
                             input real first, input real second, input real phase);
        integer edges;

        @(posedge clk);
        #(0.3 * period);
        assert_reset(label);
        channel.offset_ff = first;
        release_reset(0.3);

        for (edges = 0; edges < 10 + 9 * trial; edges++)
            next_rise();
        #((position - 0.125) * period);
        check(trim[5 - trial] === 1'b1 && ca_rst === (position < 0.5) &&
              strobe === (position > 8.5),
              $sformatf("%s: trim %0d ca_rst %b strobe %b before reset", label, trim, ca_rst,
                        strobe));
        assert_reset(label);

        repeat (2) @(posedge clk);
        calibrate(label, second, phase, -1, 1'b0, 0);
    endtask

    // -----------------------------------------------------------------
    // Cases
    // -----------------------------------------------------------------
    // Release phases in periods after a rising edge, offsets around a threshold
    // in units, and reset positions in periods after a trial's first edge
    real    phases     [] = '{0.02, 0.25, 0.49, 0.51, 0.75, 0.98, 0.13};
    real    fractions  [] = '{-0.02, 0.0, 0.02};
    real    positions  [] = '{0.25, 4.25, 8.75};

    // Holds: rising edge, level, length in periods, code whose threshold is used
    integer hold_edges   [] = '{4, 7, 32, 41, 27, 55};
    bit     hold_levels  [] = '{1'b1, 1'b0, 1'b1, 1'b0, 1'b0, 1'b1};
    integer hold_periods [] = '{5, 5, 6, 6, 4, 3};
    integer hold_codes   [] = '{20, 45, 33, 12, 50, 27};

    integer index = 0;
    real    offset;
    string  level, label;

    initial begin
        #2.0;
        settle_edges = integer'($ceil(20.0 * channel.int_tau_ns / period));

        // Each decision threshold, just below, on it and just above
        for (int code = 1; code < 64; code++)
            foreach (fractions[f]) begin
                offset = threshold_ff(code) + fractions[f] * channel.unit_ff;
                calibrate($sformatf("threshold of code %0d, offset %0.3f fF, release at %0.2f",
                                    code, offset, phases[index % phases.size()]),
                          offset, phases[index % phases.size()], -1, 1'b0, 0);
                index++;
            end

        // Across the trim range and beyond both ends
        for (int step = -16; step <= 16; step++) begin
            offset = 25.0 * step;
            calibrate($sformatf("offset %0.3f fF, release at %0.2f", offset,
                                phases[index % phases.size()]),
                      offset, phases[index % phases.size()], -1, 1'b0, 0);
            index++;
        end

        // Reset during every trial
        for (int trial = 0; trial < 6; trial++)
            foreach (positions[p]) begin
                offset = threshold_ff(9 + 9 * trial) + 0.05 * channel.unit_ff;
                interrupt($sformatf("reset in bit %0d at %0.2f periods", 5 - trial, positions[p]),
                          trial, positions[p], 137.0, offset, phases[(trial + p) % phases.size()]);
            end

        // Clock held in the wait, in an integration, over a strobe and over a trial reset
        foreach (hold_edges[h])
            for (int side = -1; side <= 1; side += 2) begin
                level  = hold_levels[h] ? "high" : "low";
                offset = threshold_ff(hold_codes[h]) + 0.02 * side * channel.unit_ff;
                label  = $sformatf("clock held %s after rising edge %0d for %0d periods", level,
                                   hold_edges[h], hold_periods[h]);
                calibrate($sformatf("%s, offset %0.3f fF", label, offset), offset,
                          phases[h % phases.size()], hold_edges[h], hold_levels[h],
                          hold_periods[h]);
            end

        $display("bench_failures = %0d", failures);
        $display("bench_checks = %0d", checks);
        $finish;
    end

endmodule
