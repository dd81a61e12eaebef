`timescale 1ns/1ps

module quadsine_model (
    input  logic en,
    input  logic rst,
    output real  v1,
    output real  v2,
    output real  vpp_held,
    output real  steer
);

    // every parameter comes from a plusarg, and none has a default
    real gm_per_itune;    // S per A of Itune
    real c_int;           // F across each node pair
    real own_loss;        // loss of the loop at an even split, over Gm
    real loss_ratio;      // lossctl's Geq/Gm at full steering
    real steer_zero;      // V of vctl - vbal where lossctl's Geq is zero
    real steer_scale;     // V of vctl - vbal for tanh's unit argument
    real loss_swing;      // V of V1 where the loss pairs saturate
    real det_delay;       // s from V2's crossing to the held output
    real det_gain;        // held Vpp over V1's Vpp
    real kp;              // V of vctl - vbal per V of held Vpp
    real ki;              // per s
    real ki_cubic;        // per s per V^2
    real kp_cubic;        // V of vctl - vbal per V^3 of held Vpp error
    real steer_mid;       // V of vctl - vbal with the integral at its preset and no error
    real vpp_null;        // V of held Vpp where the integral stops
    real v1_clamp;        // V of V1 while rst is high
    real itune;           // A
    real step;            // s

    function automatic real need(input string name);
        string text, rest;
        real value;
        if (!$value$plusargs({name, "=%s"}, text))
            $fatal(1, "quadsine_model: plusarg +%s missing", name);
        if ($sscanf(text, "%g%s", value, rest) != 1)
            $fatal(1, "quadsine_model: plusarg +%s=%s is not a number", name, text);
        return value;
    endfunction

    // state
    real gm, x, hmax, hmin, error_now;
    real v1_cross, t_cross;
    real max_due, min_due, max_value, min_value;
    bit  max_pending, min_pending;

    function automatic real loss_pairs(input real v, input real vd);
        return gm * loss_ratio * $tanh((vd - steer_zero) / steer_scale) * loss_swing * $tanh(v / loss_swing);
    endfunction

    // the loop's own loss holds the OTAs' output conductance and their
    // excess phase, taken as a conductance at f0
    function automatic real loss(input real v, input real vd);
        return loss_pairs(v, vd) - gm * own_loss * v;
    endfunction

    function automatic real dv1(input real a, input real b, input real vd);
        return (gm * b + loss(a, vd)) / c_int;
    endfunction

    function automatic real dv2(input real a, input real b, input real vd);
        return (-gm * a + loss(b, vd)) / c_int;
    endfunction

    function automatic real proportional(input real e);
        return kp * e + kp_cubic * e * e * e;
    endfunction

    function automatic real integral_rate(input real e);
        return ki * e + ki_cubic * e * e * e;
    endfunction

    initial begin
        gm_per_itune = need("gm_per_itune");
        c_int        = need("c_int");
        own_loss     = need("own_loss");
        loss_ratio   = need("loss_ratio");
        steer_zero   = need("steer_zero");
        steer_scale  = need("steer_scale");
        loss_swing   = need("loss_swing");
        det_delay    = need("det_delay");
        det_gain     = need("det_gain");
        kp           = need("kp");
        ki           = need("ki");
        ki_cubic     = need("ki_cubic");
        kp_cubic     = need("kp_cubic");
        steer_mid    = need("steer_mid");
        vpp_null     = need("vpp_null");
        v1_clamp     = need("v1_clamp");
        itune        = need("itune");
        step         = need("step");
        if (!(step > 0.0 && c_int > 0.0 && steer_scale > 0.0 && loss_swing > 0.0))
            $fatal(1, "quadsine_model: step, c_int, steer_scale and loss_swing must be positive");
        gm = gm_per_itune * itune;

        clear_state();
        forever begin
            #(step * 1e9);
            advance();
        end
    end

    task automatic clear_state();
        v1 = 0.0;
        v2 = 0.0;
        x = 0.0;
        hmax = 0.0;
        hmin = 0.0;
        max_pending = 0;
        min_pending = 0;
    endtask

    task automatic advance();
        real now, k1a, k1b, k2a, k2b, v1_old, v2_old, frac;
        now = $realtime * 1e-9;

        // power-down and reset
        if (!en) begin
            clear_state();
        end else if (rst) begin
            v1 = v1_clamp;
            v2 = 0.0;
            x = 0.0;
            hmax = v1;
            hmin = v1;
            max_pending = 0;
            min_pending = 0;
        end else begin

            // integrators, Heun's method with the steering held over the step
            v1_old = v1;
            v2_old = v2;
            k1a = dv1(v1, v2, steer);
            k1b = dv2(v1, v2, steer);
            k2a = dv1(v1 + step * k1a, v2 + step * k1b, steer);
            k2b = dv2(v1 + step * k1a, v2 + step * k1b, steer);
            v1 = v1 + step * (k1a + k2a) / 2.0;
            v2 = v2 + step * (k1b + k2b) / 2.0;

            // detector: V1 at V2's crossings, out after the delay
            if ((v2_old > 0.0 && v2 <= 0.0) || (v2_old < 0.0 && v2 >= 0.0)) begin
                frac = v2_old / (v2_old - v2);
                v1_cross = v1_old + frac * (v1 - v1_old);
                t_cross = now - step + frac * step;
                if (v2_old > 0.0) begin
                    max_value = v1_cross;
                    max_due = t_cross + det_delay;
                    max_pending = 1;
                end else begin
                    min_value = v1_cross;
                    min_due = t_cross + det_delay;
                    min_pending = 1;
                end
            end
            if (max_pending && now >= max_due) begin
                hmax = max_value;
                max_pending = 0;
            end
            if (min_pending && now >= min_due) begin
                hmin = min_value;
                min_pending = 0;
            end
        end
        vpp_held = det_gain * (hmax - hmin);

        // PI: the error is held between samples, so the integral is a ramp
        error_now = vpp_null - vpp_held;
        if (en && !rst)
            x = x + integral_rate(error_now) * step;
        steer = steer_mid + proportional(error_now) + x;
    endtask

endmodule
