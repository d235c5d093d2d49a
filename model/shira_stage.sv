// Real-number model of the 1.5-bit stage with its settling, offsets and sampled noise.
`timescale 1ns / 1ps

module shira_stage #(
    parameter real    eps         = 0.0,    // gain error, 1 / (1 + T)
    parameter real    tau_ns      = 1.0e-3, // settling time constant (the default is ideal)
    parameter real    sr_v_per_ns = 1.0e3,  // slew rate of the residue (the default is ideal)
    parameter real    off_hi      = 0.0,    // comparator offsets (V)
    parameter real    off_lo      = 0.0,
    parameter real    v_os        = 0.0,    // residue offset (V)
    parameter real    noise_v     = 0.0,    // sampled noise referred to the residue (V rms)
    parameter integer seed        = 1
) (
    input  logic clk,  // rising edge: start of a conversion
    input  real  vin,  // differential input (V)
    output logic dhi = 1'b0,  // known before the first decision
    output logic dlo = 1'b0,
    output real  res = 0.0    // residue at the read instant, noise included
);

    localparam real VREF     = 0.5;
    localparam real T_SAMPLE = 23.5;  // p1e falls (ns of the conversion)
    localparam real T_DECIDE = 24.5;  // dhi, dlo valid
    localparam real T_AMP    = 25.0;  // p2 rises
    localparam real T_READ   = 48.4;  // the benches read the residue

    integer noise_state = seed;
    real    v_held;

    // D = (vin > thr_hi) + (vin > thr_lo) - 1
    function automatic integer decision(input real v);
        real thr_hi, thr_lo;
        thr_hi = +VREF / 4.0 + off_hi;
        thr_lo = -VREF / 4.0 + off_lo;
        return (v > thr_hi) + (v > thr_lo) - 1;
    endfunction

    // residue at t_ns of the conversion for an input v sampled at T_SAMPLE, noise excluded
    function automatic real residue_at(input real v, input real t_ns);
        real target, size, sign, t, t_slew;
        target = (2.0 * v - decision(v) * VREF) * (1.0 - eps) + v_os;  // final value
        size   = (target < 0.0) ? -target : target;
        sign   = (target < 0.0) ? -1.0 : 1.0;
        t      = t_ns - T_AMP;

        // p1 value: outputs held at vcm
        if (t <= 0.0) return 0.0;

        // linear settling when the initial rate size / tau is within the slew rate
        t_slew = (size - sr_v_per_ns * tau_ns) / sr_v_per_ns;
        if (t_slew <= 0.0) return target * (1.0 - $exp(-t / tau_ns));

        // slewing, then exponential settling from sr * tau short of the final value
        if (t < t_slew) return sign * sr_v_per_ns * t;
        return target - sign * sr_v_per_ns * tau_ns * $exp(-(t - t_slew) / tau_ns);
    endfunction

    // sampled-noise draw (V)
    function automatic real noise_draw();
        return noise_v * $dist_normal(noise_state, 0, 1000000) * 1.0e-6;
    endfunction

    // CONVERSION
    always @(posedge clk) begin
        #(T_SAMPLE) v_held = vin;
        #(T_DECIDE - T_SAMPLE) begin
            dhi = (decision(v_held) == 1);
            dlo = (decision(v_held) >= 0);
        end
        #(T_READ - T_DECIDE) res = residue_at(v_held, T_READ) + noise_draw();
    end

endmodule
