// ---------------------------------------------------------------------
// sam_model_run.sv    channel model with its logic, from a schedule
// ---------------------------------------------------------------------

`timescale 1ns / 1ps

module sam_model_run;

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
    // Clock as the channel benches give it: first rising edge at 1 us
    // -----------------------------------------------------------------
    initial begin
        #1000.0;
        forever begin
            clk = ~clk;
            #1000.0;
        end
    end

    // -----------------------------------------------------------------
    // Trace, one line per clock edge
    // -----------------------------------------------------------------
    integer trace;

    always @(clk) begin
        #1.0;
        $fwrite(trace, "%.3f %.9e %0d %0d %0d %.6f %0d\n", $realtime / 1000.0, out_v, trim,
                cal_done, strobe, x, rst_n);
    end

    // -----------------------------------------------------------------
    // Schedule: time_us rst_n x offset_ff, in rising time, then the end
    // -----------------------------------------------------------------
    initial begin
        string  schedule_path, trace_path;
        integer schedule, fields, level;
        real    at_us, value, offset;

        if (!$value$plusargs("schedule=%s", schedule_path) || !$value$plusargs("trace=%s", trace_path))
            $fatal(1, "usage: +schedule=FILE +trace=FILE");
        void'($value$plusargs("vdd_dc=%f", vdd));

        schedule = $fopen(schedule_path, "r");
        if (schedule == 0)
            $fatal(1, "cannot open %s", schedule_path);
        trace = $fopen(trace_path, "w");
        if (trace == 0)
            $fatal(1, "cannot open %s", trace_path);

        forever begin
            fields = $fscanf(schedule, "%f %d %f %f\n", at_us, level, value, offset);
            if (fields != 4)
                $fatal(1, "%s: unreadable line after %.3f us", schedule_path, $realtime / 1000.0);
            if (at_us * 1000.0 < $realtime)
                $fatal(1, "%s: time %.3f us goes back", schedule_path, at_us);
            #(at_us * 1000.0 - $realtime);
            if (level < 0)
                break;
            rst_n             = level[0];
            x                 = value;
            channel.offset_ff = offset;
        end

        $fclose(trace);
        $fclose(schedule);
        $finish;
    end

endmodule
