// ---------------------------------------------------------------------
// tb_sam_ctrl.sv    self-checking testbench of the trim search
// ---------------------------------------------------------------------

`timescale 1ns / 1ns

module tb_sam_ctrl;

    localparam real PERIOD = 2000.0;

    reg        clk   = 1'b0;
    reg        rst_n = 1'bx;
    reg        cmp   = 1'b0;
    wire [5:0] trim;
    wire       cal, ca_rst, int_rst, strobe, settle, cal_done;

    sam_ctrl dut (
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

    always #(PERIOD / 2) clk = ~clk;

    integer passed = 0;
    integer failed = 0;
    integer unknowns = 0;

    task automatic check(input bit ok, input string what);
        if (ok)
            passed++;
        else begin
            failed++;
            $display("FAIL at %0t ns: %s", $time, what);
        end
    endtask

    // Behavioural channel
    real offset = 0.0;

    always @(posedge strobe)
        cmp <= offset + trim - 32 + 0.5 > 0.0;

    // Unknown outputs at every clock edge
    wire [11:0] outputs = {trim, cal, ca_rst, int_rst, strobe, settle, cal_done};

    always @(clk)
        if ($time > 0 && ^outputs === 1'bx) begin
            unknowns++;
            failed++;
            $display("FAIL at %0t ns: unknown output %b", $time, outputs);
        end

    // Edge discipline
    // Resets rise on rising edges and fall on falling edges, the strobe rises on falling
    // edges and falls on rising edges, and every other output moves only on rising edges.
    // Changes made by the asynchronous reset are exempt.
    bit edge_error;

    always @(posedge ca_rst)  if (rst_n && clk !== 1'b1) edge_error = 1;
    always @(negedge ca_rst)  if (rst_n && clk !== 1'b0) edge_error = 1;
    always @(posedge int_rst) if (rst_n && clk !== 1'b1) edge_error = 1;
    always @(negedge int_rst) if (rst_n && clk !== 1'b0) edge_error = 1;
    always @(posedge strobe)  if (rst_n && clk !== 1'b0) edge_error = 1;
    always @(negedge strobe)  if (rst_n && clk !== 1'b1) edge_error = 1;
    always @(trim or cal or settle or cal_done)
        if (rst_n && clk !== 1'b1) edge_error = 1;

    // Event times of one calibration
    real reset_rise [$];
    real reset_fall [$];
    real strobe_rise [$];
    real strobe_fall [$];
    real settle_fall, cal_fall, done_rise, first_edge, release_time;
    bit  reset_split;

    always @(posedge ca_rst)  if (rst_n) reset_rise.push_back($realtime);
    always @(negedge ca_rst)  if (rst_n) reset_fall.push_back($realtime);
    always @(posedge strobe)  if (rst_n) strobe_rise.push_back($realtime);
    always @(negedge strobe)  if (rst_n) strobe_fall.push_back($realtime);
    always @(negedge settle)  if (rst_n) settle_fall = $realtime;
    always @(negedge cal)     if (rst_n) cal_fall    = $realtime;
    always @(posedge cal_done) if (rst_n) done_rise  = $realtime;
    always @(ca_rst or int_rst) #0 if (ca_rst !== int_rst) reset_split = 1;

    function automatic integer expected_code(input real value);
        real limit;
        limit = $floor(31.5 - value);
        if (limit > 63.0)
            return 63;
        if (limit < 0.0)
            return 0;
        return integer'(limit);
    endfunction

    task automatic calibrate(input real value, input real release_phase);
        integer code;
        real    start;
        string  label;

        $sformat(label, "offset %0.3f LSB", value);

        // Reset from any state
        @(posedge clk);
        #(PERIOD * 0.3);
        rst_n = 1'b0;
        #1;
        check(trim === 6'd0 && cal === 1'b1 && ca_rst === 1'b1 && int_rst === 1'b1 &&
              strobe === 1'b0 && settle === 1'b1 && cal_done === 1'b0,
              {label, ": reset values"});
        offset = value;
        cmp    = 1'b0;
        repeat (3) @(posedge clk);

        reset_rise.delete();
        reset_fall.delete();
        strobe_rise.delete();
        strobe_fall.delete();
        settle_fall = -1.0;
        cal_fall    = -1.0;
        done_rise   = -1.0;
        edge_error  = 0;
        reset_split = 0;

        // Release at a chosen clock phase
        #(PERIOD * release_phase);
        rst_n        = 1'b1;
        release_time = $realtime;
        @(posedge clk);
        first_edge = $realtime;
        start      = first_edge;

        wait (cal_done === 1'b1);
        repeat (4) @(posedge clk);

        code = expected_code(value);
        check(trim == code, $sformatf("%s: code %0d, expected %0d", label, trim, code));
        check(!edge_error, {label, ": output moved on the wrong clock edge"});
        check(!reset_split, {label, ": ca_rst and int_rst differ"});

        // Sequence timing, counted from the first rising edge after release
        check(settle_fall == start + 10 * PERIOD,
              $sformatf("%s: settle falls %0.1f cycles after the first edge", label,
                        (settle_fall - start) / PERIOD));
        check(reset_rise.size() == 5 && reset_fall.size() == 6,
              $sformatf("%s: %0d reset rises, %0d falls", label, reset_rise.size(),
                        reset_fall.size()));
        check(strobe_rise.size() == 6 && strobe_fall.size() == 6,
              $sformatf("%s: %0d strobes", label, strobe_rise.size()));

        for (int b = 0; b < 6; b++) begin
            real bit_start;
            bit_start = start + (10 + 9 * b) * PERIOD;
            if (b > 0 && reset_rise.size() > b - 1)
                check(reset_rise[b - 1] == bit_start,
                      $sformatf("%s: bit %0d reset rises at %0.1f cycles", label, 5 - b,
                                (reset_rise[b - 1] - start) / PERIOD));
            if (reset_fall.size() > b)
                check(reset_fall[b] == bit_start + PERIOD / 2,
                      $sformatf("%s: bit %0d reset falls at %0.1f cycles", label, 5 - b,
                                (reset_fall[b] - start) / PERIOD));
            if (strobe_rise.size() > b && reset_fall.size() > b)
                check(strobe_rise[b] - reset_fall[b] == 8 * PERIOD,
                      $sformatf("%s: bit %0d integrates %0.2f cycles", label, 5 - b,
                                (strobe_rise[b] - reset_fall[b]) / PERIOD));
            if (strobe_rise.size() > b && strobe_fall.size() > b)
                check(strobe_fall[b] - strobe_rise[b] == PERIOD / 2,
                      $sformatf("%s: bit %0d strobe lasts %0.2f cycles", label, 5 - b,
                                (strobe_fall[b] - strobe_rise[b]) / PERIOD));
        end

        check(done_rise == start + 64 * PERIOD && cal_fall == done_rise,
              $sformatf("%s: done at %0.1f cycles, cal falls at %0.1f", label,
                        (done_rise - start) / PERIOD, (cal_fall - start) / PERIOD));
        check(done_rise - release_time >= 130000.0 - PERIOD &&
              done_rise - release_time <= 130000.0 + PERIOD,
              $sformatf("%s: cal_done %0.3f us after release", label,
                        (done_rise - release_time) / 1000.0));
        check(cal === 1'b0 && cal_done === 1'b1 && settle === 1'b0 && strobe === 1'b0 &&
              ca_rst === 1'b0 && int_rst === 1'b0,
              {label, ": outputs after done"});
    endtask

    // Offsets in LSB, with both ends and exact half-LSB points
    real offsets [] = '{0.0, 0.25, -0.25, 0.5, -0.5, 1.0, -1.5, 7.3, -12.6, 30.5, 30.75, 31.5,
                        32.0, 40.0, -31.0, -31.5, -32.0, -40.0, 15.5, -16.5};

    // rst_n starts unknown so its fall at 1 ns is an edge for the asynchronous reset
    initial begin
        #1 rst_n = 1'b0;
        #(PERIOD * 1.7);
        check(trim === 6'd0 && cal === 1'b1 && ca_rst === 1'b1 && int_rst === 1'b1 &&
              strobe === 1'b0 && settle === 1'b1 && cal_done === 1'b0,
              "reset values from power-up");

        foreach (offsets[i])
            calibrate(offsets[i], 0.05 + 0.9 * (i % 7) / 6.0);

        // Reset in the middle of a search
        offset = 3.0;
        repeat (40) @(posedge clk);
        calibrate(-3.0, 0.5);

        $display("reset_unknowns = %0d", unknowns);
        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
