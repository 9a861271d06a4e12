// ---------------------------------------------------------------------
// sam_channel.sv    real-number model of the analog channel
// ---------------------------------------------------------------------

`timescale 1ns / 1ps

module sam_channel (
    input  wire       clk,
    input  wire [5:0] trim,
    input  wire       cal,
    input  wire       ca_rst,
    input  wire       int_rst,
    input  wire       strobe,
    output reg        cmp,
    input  real       x,
    input  real       vdd,
    output real       out_v
);

    // -----------------------------------------------------------------
    // Parameters
    // -----------------------------------------------------------------
    // Defaults are the design values. Each one can be replaced at run time
    // by a plusarg of the same name, which is how the model bench loads the
    // figures of its block runs at one corner.
    real vdd_dc        = 1.8;      // V, supply the ripple is taken from
    real sensor_fs_ff  = 4000.0;   // fF of C1 - C2 at x = 1
    real cf_ff         = 10000.0;  // fF, effective feedback capacitance
    real unit_ff       = 8.0;      // fF, one trim code
    real op_offset_ff  = 0.0;      // fF, in operation at code 32 and x = 0
    real cal_offset_ff = -4.0;     // fF, in calibration at code 32 (half unit on phib)
    real slew_v_us     = 40.0;     // V/us, charge-amplifier slew rate
    real psrr_gain     = 0.05;     // ca_out ripple over VDD ripple at 500 kHz
    real int_gain      = 1.25;     // Rint / Rin
    real int_tau_ns    = 15900.0;  // Rint Cint
    real int_offset_v  = 0.0;      // lossy output at zero input
    real comp_offset_v = 0.0;      // comparator trip point
    real half_period_ns = 1000.0;  // one excitation phase
    real offset_ff     = 0.0;      // extra input offset, for offset sweeps

    initial begin
        void'($value$plusargs("vdd_dc=%f",         vdd_dc));
        void'($value$plusargs("sensor_fs_ff=%f",   sensor_fs_ff));
        void'($value$plusargs("cf_ff=%f",          cf_ff));
        void'($value$plusargs("unit_ff=%f",        unit_ff));
        void'($value$plusargs("op_offset_ff=%f",   op_offset_ff));
        void'($value$plusargs("cal_offset_ff=%f",  cal_offset_ff));
        void'($value$plusargs("slew_v_us=%f",      slew_v_us));
        void'($value$plusargs("psrr_gain=%f",      psrr_gain));
        void'($value$plusargs("int_gain=%f",       int_gain));
        void'($value$plusargs("int_tau_ns=%f",     int_tau_ns));
        void'($value$plusargs("int_offset_v=%f",   int_offset_v));
        void'($value$plusargs("comp_offset_v=%f",  comp_offset_v));
        void'($value$plusargs("half_period_ns=%f", half_period_ns));
        void'($value$plusargs("offset_ff=%f",      offset_ff));
    end

    // -----------------------------------------------------------------
    // Charge amplifier, demodulated
    // -----------------------------------------------------------------
    // Charge on the summing node in one phase, as a capacitance difference
    function automatic real input_ff();
        real sensor;
        sensor = cal ? cal_offset_ff : op_offset_ff + sensor_fs_ff * x;
        return sensor + offset_ff + unit_ff * (real'(trim) - 32.0);
    endfunction

    // Each phase steps ca_out by 2A, with A = VDD dC / (2 Cf). A slewed edge
    // loses the area 2 A^2 / SR, spread over the phase that follows it.
    function automatic real demodulated_v();
        real step, size, lost;
        if (ca_rst)
            return 0.0;
        step = vdd * input_ff() / (2.0 * cf_ff);
        size = step < 0.0 ? -step : step;
        lost = 2.0 * size * size / (slew_v_us * 1.0e-3) / half_period_ns;
        if (lost > size)
            lost = size;
        return step < 0.0 ? step + lost : step - lost;
    endfunction

    // Supply ripple reaches ca_out with the charge amplifier's PSRR and is
    // commutated with the signal
    real phase_sign = 1.0;

    function automatic real ripple_v();
        return phase_sign * psrr_gain * (vdd - vdd_dc);
    endfunction

    // -----------------------------------------------------------------
    // Integrator, one phase at a time
    // -----------------------------------------------------------------
    // The op-amp offset Vos is taken from the lossy output offset, which is
    // Vos (1 + G). Lossy: OUT settles to G u + Vos (1 + G) with Rint Cint. In
    // reset OUT follows Vos. With both Rint open, u and Vos integrate at
    // 1 / (Rin Cint), where Rin Cint = Rint Cint / G, so the trial null equals the
    // operating null only where the trial T equals Rint Cint. The excitation
    // stops while the clock is held, so the input counts for one phase at most.
    real last_edge_ns = 0.0;

    task automatic advance(input real elapsed_ns);
        real driven_ns, input_v, vos_v, rin_cint_ns, target_v;
        driven_ns   = elapsed_ns < half_period_ns ? elapsed_ns : half_period_ns;
        input_v     = demodulated_v() + ripple_v();
        vos_v       = int_offset_v / (1.0 + int_gain);
        rin_cint_ns = int_tau_ns / int_gain;

        if (int_rst)
            out_v = vos_v;
        else if (cal)
            out_v = out_v + (input_v * driven_ns + vos_v * elapsed_ns) / rin_cint_ns;
        else begin
            target_v = int_gain * input_v + int_offset_v;
            out_v    = target_v + (out_v - target_v) * $exp(-driven_ns / int_tau_ns);
            out_v    = int_offset_v + (out_v - int_offset_v) * $exp(-(elapsed_ns - driven_ns) / int_tau_ns);
        end
    endtask

    // The logic's outputs change after the clock edge, so at the edge they
    // still hold the values of the phase that has just ended
    initial out_v = 0.0;

    always @(clk) begin
        advance($realtime - last_edge_ns);
        last_edge_ns = $realtime;
        phase_sign   = -phase_sign;
    end

    // -----------------------------------------------------------------
    // Comparator
    // -----------------------------------------------------------------
    initial cmp = 1'b0;

    always @(posedge strobe)
        cmp <= out_v + comp_offset_v > 0.0;

endmodule
