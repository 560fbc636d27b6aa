// Real-number model of frostamp's wake-up, slew and settling.
`timescale 1ns / 1ps

module frostamp_model #(
    parameter real gb_hz        = 15.8e6,  // op-amp gain-bandwidth product
    parameter real slew_v_per_s = 8.0e6,
    parameter real a0           = 15000.0, // op-amp DC gain, running
    parameter real a_pre        = 16.0,    // op-amp DC gain while pre ties n1 and ng
    parameter real vos_v        = 0.0,
    parameter real t_bias_ns    = 10.0,    // pre's fall to the bias lines settled
    parameter real cs_pf        = 4.0,
    parameter real cf_pf        = 1.0,
    parameter real cin_pf       = 0.45,    // op-amp input and the rest of sum
    parameter real step_ns      = 0.1
) (
    input  real  vdda,
    input  real  vssa,
    input  real  vin,
    input  real  vcm,
    output real  out,
    input  logic phi1,
    input  logic phi1e,
    input  logic phi2,
    input  logic pd,
    input  logic pre
);

    localparam real PI = 3.141592653589793;
    localparam real GAIN = cs_pf / cf_pf;
    localparam real BETA_AMP = cf_pf / (cf_pf + cs_pf + cin_pf);
    localparam real SLEW_V_PER_NS = slew_v_per_s * 1.0e-9;

    typedef enum {OFF, PRECHARGE, RUNNING} state_t;

    state_t state;
    real    pre_fall_ns = -1.0e9;
    real    vin_sampled = 0.0;
    real    e_reset = 0.0;       // sum's error when the feedback switch opened
    real    a;
    real    beta;
    real    target;
    real    tau_ns;
    real    rate;                // V per ns

    initial out = 0.0;

    // STATE
    always @(negedge pre)
        pre_fall_ns = $realtime;

    function automatic state_t state_now();
        if (pd)
            return OFF;
        if (pre || $realtime < pre_fall_ns + t_bias_ns)
            return PRECHARGE;
        return RUNNING;
    endfunction

    // SAMPLES
    always @(negedge phi1e)
        e_reset = out - (vcm + vos_v);

    always @(negedge phi1)
        vin_sampled = vin;

    // OUTPUT
    // The output holds while pd is high, so the loop waits there.
    always begin
        wait (!pd);
        #(step_ns);

        state = state_now();
        a = (state == RUNNING) ? a0 : a_pre;
        if (phi1e) begin
            beta = 1.0;
            target = vcm + vos_v;
        end else begin
            beta = BETA_AMP;
            target = vcm + (vos_v + GAIN * (vin_sampled - vcm) - GAIN * e_reset) / (1.0 + 1.0 / (a * beta));
        end

        // move except in power-down and between the phases
        if (state != OFF && (phi1e || phi2)) begin
            tau_ns = 1.0e9 / (2.0 * PI * beta * gb_hz);
            rate = (target - out) / tau_ns;
            if (rate > SLEW_V_PER_NS)
                rate = SLEW_V_PER_NS;
            else if (rate < -SLEW_V_PER_NS)
                rate = -SLEW_V_PER_NS;
            out = out + rate * step_ns;
            if (out > vdda)
                out = vdda;
            else if (out < vssa)
                out = vssa;
        end
    end

endmodule
