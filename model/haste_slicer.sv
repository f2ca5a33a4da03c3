// real-number model of the haste-slicer macro
//
// rfin is the carrier's envelope amplitude at the pin in volts. Every block is updated once
// a STEP_NS, a fixed time step of 5 ns: the rectifier and averagers change little in a step,
// and the slicer finds its decision time inside the step, so that the 40 to 300 ns delays
// keep their resolution while a 1000-chip low-power frame takes a million steps.

`timescale 1ns/1ps

module haste_slicer #(
    // rectifier: env settles at ENV_REST_V + ENV_GAIN * (rfin - ENV_KNEE_V) above the knee,
    // rises with the follower's time constant, and falls at the sink's slew times
    // 1 - exp(-excess / DECAY_TAIL_V) as the follower's current dies away
    parameter real ENV_REST_V = 0.70,
    parameter real ENV_GAIN = 0.80,
    parameter real ENV_KNEE_V = 0.05,
    parameter real ATTACK_NS = 20.0,
    parameter real DECAY_V_PER_US = 0.90,
    parameter real DECAY_TAIL_V = 0.04,

    // threshold: two first-order averagers, both always charged from env
    parameter real TAU_FAST_US = 8.0,
    parameter real TAU_LP_US = 20.0,

    // slicer: input-referred offset, and t0 + k / overdrive for each edge and range;
    // k is the overdrive-time product that the pair must integrate past its trip point
    parameter real OFFSET_V = 0.0,
    parameter real T0_FAST_RISE_NS = 45.0,
    parameter real K_FAST_RISE_VNS = 0.40,
    parameter real T0_FAST_FALL_NS = 45.0,
    parameter real K_FAST_FALL_VNS = 0.40,
    parameter real T0_LP_RISE_NS = 80.0,
    parameter real K_LP_RISE_VNS = 0.80,
    parameter real T0_LP_FALL_NS = 80.0,
    parameter real K_LP_FALL_VNS = 0.80,

    // shaper
    parameter real SHAPER_RISE_NS = 2.0,
    parameter real SHAPER_FALL_NS = 2.0,

    parameter real STEP_NS = 5.0
) (
    input real rfin,
    input logic lp,
    output logic dout
);

    // share of the remaining step taken in one time step, and the sink's fall in one
    localparam real ATTACK_SHARE = 1.0 - $exp(-STEP_NS / ATTACK_NS);
    localparam real FAST_SHARE = 1.0 - $exp(-STEP_NS / (1e3 * TAU_FAST_US));
    localparam real LP_SHARE = 1.0 - $exp(-STEP_NS / (1e3 * TAU_LP_US));
    localparam real DECAY_SHARE = $exp(-DECAY_V_PER_US * 1e-3 * STEP_NS / DECAY_TAIL_V);

    real env = ENV_REST_V;
    real target;
    real fast = ENV_REST_V;
    real slow = ENV_REST_V;
    real thr;
    real overdrive;
    real last_overdrive = 0.0;
    real sense, early, late, start, span, gain, need, slope, reach;
    real charge = 0.0;
    logic decision = 1'b0;
    real delay_ns;
    real k_wait = K_FAST_RISE_VNS;

    // overdrive-time product that the next decision needs
    always @(lp or decision) k_wait = k_now(!decision);

    initial dout = 1'b0;

    always #(STEP_NS) begin
        // rectifier
        target = ENV_REST_V + ENV_GAIN * ((rfin > ENV_KNEE_V) ? rfin - ENV_KNEE_V : 0.0);
        // the fall law solved over one step: ln(exp(excess / DECAY_TAIL_V) - 1) falls linearly
        if (target > env)
            env = env + (target - env) * ATTACK_SHARE;
        else if (env - target > 30.0 * DECAY_TAIL_V)
            env = env - DECAY_V_PER_US * 1e-3 * STEP_NS;
        else
            env = target + DECAY_TAIL_V * $ln(1.0 + ($exp((env - target) / DECAY_TAIL_V) - 1.0) * DECAY_SHARE);

        // threshold
        fast = fast + (env - fast) * FAST_SHARE;
        slow = slow + (env - slow) * LP_SHARE;
        thr = lp ? slow : fast;

        // slicer: overdrive past the trip point, taken as linear across the step, is
        // integrated until it reaches k; a return across the trip point starts the count again
        overdrive = env - thr - OFFSET_V;
        sense = decision ? -1.0 : 1.0;
        early = sense * last_overdrive;
        late = sense * overdrive;
        if (late <= 0.0) begin
            charge = 0.0;
        end else begin
            start = (early <= 0.0) ? early / (early - late) : 0.0;
            if (early <= 0.0) begin
                charge = 0.0;
                early = 0.0;
            end
            span = (1.0 - start) * STEP_NS;
            gain = (early + late) / 2.0 * span;
            if (charge + gain >= k_wait) begin
                need = k_wait - charge;
                slope = (late - early) / span;
                if (slope > -1e-15 && slope < 1e-15)
                    reach = need / early;
                else
                    reach = (-early + $sqrt(early * early + 2.0 * slope * need)) / slope;
                decision = !decision;
                charge = 0.0;
                delay_ns = t0_now(decision) + (decision ? SHAPER_RISE_NS : SHAPER_FALL_NS) - (span - reach);
                dout <= #(delay_ns) decision;
            end else begin
                charge = charge + gain;
            end
        end
        last_overdrive = overdrive;
    end

    function automatic real k_now(input logic rising);
        if (lp) return rising ? K_LP_RISE_VNS : K_LP_FALL_VNS;
        return rising ? K_FAST_RISE_VNS : K_FAST_FALL_VNS;
    endfunction

    function automatic real t0_now(input logic rising);
        if (lp) return rising ? T0_LP_RISE_NS : T0_LP_FALL_NS;
        return rising ? T0_FAST_RISE_NS : T0_FAST_FALL_NS;
    endfunction

endmodule
