// ============================================================================
// castor_gmc_model.sv   Castor-GMC real-number model
// ============================================================================
// Differential half-circuit, x and y the differential voltages of nodes X and
// Y, every quantity taken at the code on en[3:0]:
//
//   C_X dx/dt = gm_I f(g_1, -x) - gm_in f(g_in, x) - gm_S f(g_s, x) + gm_C f(g_c, -x)
//               - G_X x - Cb_I dh_2/dt - Cb_S dh_s/dt - Cb_C dh_c/dt + i_X + o_X
//   C_Y dy/dt = -gm_I f(g_2, y) - gm_D f(g_d, y) - G_Y y - Cb_I dh_1/dt - Cb_D dh_d/dt
//               + i_Y + o_Y
//   f(v, d) = v - K3 v^3 + B21 v^2 d + B12 v d^2 + B3 d^3, with v a
//               transconductor's differential gate and d its differential
//               output, the cubic part held within the fitted 0.2 V and 0.3 V
//   tau_k dg_k/dt = u_k - g_k, the delayed input that sets the current of
//               transconductor k, with u_in = vin + e_src, u_1 = y, u_2 = x,
//               u_d = y, u_s = x, u_c = x
//   tau11_k dh_k/dt = u_k - h_k, the lossy part of its input load
//   OUTP - OUTN = y
//
// in = input transconductor with its 500 ohm source, I = the integrators
// (G1 crossed from Y to X, G2 from X to Y, gm and input from castor_integ),
// U = the unit transconductor without a MIM (Gin's and G1's outputs on X),
// D = damping (1.38), S and C = the self-loaded (0.72) and cross-coupled
// (0.83) common-mode pairs at X. From
// each width's own two-port, y21 = gm / (1 + s tau) - s Cm, y11 = s (C11 - Cb)
// + s Cb / (1 + s tau11), y12 = -s Cm and y22 = G22 + s C22, so that
//
//   C_X = 2 C22_U + C11_I - Cb_I + C11_S - Cb_S + C22_S - 2 Cm_S
//         + C11_C - Cb_C + C22_C + 2 Cm_C + C_rest_X
//   C_Y = C22_I + C11_I - Cb_I + C11_D - Cb_D + C22_D - 2 Cm_D + C_rest_Y
//   G_X = 2 G22_U + G22_S + G22_C,  G_Y = G22_I + G22_D
//
// The Miller terms of G1 and G2 cancel between X and Y because one
// integrator is crossed and the other is not. i_X and i_Y are the summed
// output current noise of the transconductors at each node, white with a
// flicker corner, and e_src is the source resistors' noise. o_X and o_Y are
// the summed output current offsets, one draw for each transconductor (Gin,
// G1 and the common-mode pairs at X, G2 and GD at Y), so the output offset
// is that of the node equations at DC.

`timescale 1ns/1ps

module castor_gmc_model #(
    parameter int  SEED      = 1,
    parameter bit  NOISE_ON  = 1'b1,
    parameter bit  OFFSET_ON = 1'b1,
    parameter real STEP_NS   = 0.01
) (
    input  real        inp,
    input  real        inn,
    output real        outp,
    output real        outn,
    output real        vcm,
    input  logic [4:0] en,
    input  logic       pre,
    input  logic       mid_en,
    input  logic       cal,
    output logic       cal_clk
);

    // ------------------------------------------------------------------------
    // Corner parameters
    // ------------------------------------------------------------------------

    // castor_gmc_params.svh is written by the model bench for one corner and
    // found on the include path. It holds a table of 16 codes for each
    // two-port quantity and the scalars VDD, C_REST_X, C_REST_Y, the noise
    // densities and corners, the cubic terms and the offset current sigmas.
    `include "castor_gmc_params.svh"

    localparam real STEP   = STEP_NS * 1.0e-9;
    localparam real TWO_PI = 6.283185307179586;

    // ------------------------------------------------------------------------
    // Seeded Gaussian source
    // ------------------------------------------------------------------------

    // Own 31-bit generator, so the sequence is the same in every simulator
    int unsigned state = SEED * 32'd2654435761 + 32'd12345;

    function automatic real uniform();
        state = state * 32'd1103515245 + 32'd12345;
        return (real'(state >> 1) + 1.0) / 2147483649.0;
    endfunction

    // Box-Muller gives two values a draw; the second is kept for the next call
    real spare;
    bit  spare_ready = 1'b0;

    function automatic real gauss();
        real u1, u2, radius;
        if (spare_ready) begin
            spare_ready = 1'b0;
            return spare;
        end
        u1 = uniform();
        u2 = uniform();
        radius      = $sqrt(-2.0 * $ln(u1));
        spare       = radius * $sin(TWO_PI * u2);
        spare_ready = 1'b1;
        return radius * $cos(TWO_PI * u2);
    endfunction

    // ------------------------------------------------------------------------
    // Quantities of the code
    // ------------------------------------------------------------------------

    real gm_in, gm_integ, gm_damp, gm_self, gm_cross;
    real tau_in, tau_integ, tau_damp, tau_self, tau_cross;
    real load_integ, load_damp, load_self, load_cross;
    real cb_integ, cb_damp, cb_self, cb_cross;
    real cap_x, cap_y, cond_x, cond_y;

    always @* begin
        int code;
        code = en[3:0];

        gm_in     = INPUT_GM[code];
        gm_integ  = INTEG_GM[code];
        gm_damp   = DAMP_GM[code];
        gm_self   = SELF_GM[code];
        gm_cross  = CROSS_GM[code];

        tau_in    = INPUT_TAU[code];
        tau_integ = INTEG_TAU[code];
        tau_damp  = DAMP_TAU[code];
        tau_self  = SELF_TAU[code];
        tau_cross = CROSS_TAU[code];

        load_integ = INTEG_TAU11[code];
        load_damp  = DAMP_TAU11[code];
        load_self  = SELF_TAU11[code];
        load_cross = CROSS_TAU11[code];

        cb_integ  = INTEG_CB[code];
        cb_damp   = DAMP_CB[code];
        cb_self   = SELF_CB[code];
        cb_cross  = CROSS_CB[code];

        cap_x = 2.0 * UNIT_C22[code] + INTEG_C11[code] - cb_integ
              + SELF_C11[code] - cb_self + SELF_C22[code] - 2.0 * SELF_CM[code]
              + CROSS_C11[code] - cb_cross + CROSS_C22[code] + 2.0 * CROSS_CM[code]
              + C_REST_X;
        cap_y = INTEG_C22[code] + INTEG_C11[code] - cb_integ
              + DAMP_C11[code] - cb_damp + DAMP_C22[code] - 2.0 * DAMP_CM[code]
              + C_REST_Y;
        cond_x = 2.0 * UNIT_G22[code] + SELF_G22[code] + CROSS_G22[code];
        cond_y = INTEG_G22[code] + DAMP_G22[code];
    end

    // ------------------------------------------------------------------------
    // Calibration oscillator
    // ------------------------------------------------------------------------

    // With cal high in a running filter the loop oscillates at OSC_FREQ of
    // the code, and CAL_CLK is that oscillation squared. The clock starts
    // OSC_START_NS after cal rises or the code changes and stops at once
    // when cal falls. The output is then a sine of amplitude OSC_AMP that
    // grows over the same start time. The loop equations, which hold for
    // normal mode alone, are held at rest meanwhile.
    logic    calibrating;
    realtime osc_since = 0.0;

    assign calibrating = mid_en && en[4] && !pre && cal && !$isunknown(en[3:0]);

    initial cal_clk = 1'b0;

    always @(calibrating or en[3:0]) begin
        disable oscillator.oscillation;
        cal_clk   = 1'b0;
        osc_since = $realtime;
    end

    // Each edge is placed from the start time, so rounding to the time
    // step does not build up over a counting window.
    always begin : oscillator
        begin : oscillation
            real     half_period;
            realtime next_edge;

            wait (calibrating === 1'b1);
            if (OSC_FREQ[en[3:0]] <= 0.0)
                $fatal(1, "castor_gmc_model: these parameters hold no calibration clock");
            half_period = 0.5e9 / OSC_FREQ[en[3:0]];
            next_edge   = osc_since + OSC_START_NS;
            forever begin
                #(next_edge - $realtime);
                cal_clk   = ~cal_clk;
                next_edge = next_edge + half_period;
            end
        end
    end

    function automatic real oscillation();
        real elapsed;
        real level;

        elapsed = $realtime - osc_since;
        level   = (elapsed < OSC_START_NS) ? elapsed / OSC_START_NS : 1.0;
        return OSC_AMP * level * $sin(TWO_PI * OSC_FREQ[en[3:0]] * elapsed * 1.0e-9);
    endfunction

    // ------------------------------------------------------------------------
    // Transconductor transfer, normalised to gm
    // ------------------------------------------------------------------------

    // The cubic terms come from the input transconductor's sweep against its
    // gate and output voltages. Beyond the swept range they are held at its
    // edge, so a wake-up transient cannot run away on an extrapolated cubic.
    localparam real GATE_REACH  = 0.2;
    localparam real DRAIN_REACH = 0.3;
    localparam bit  CUBIC       = K3 != 0.0 || B21 != 0.0 || B12 != 0.0 || B3 != 0.0;

    function automatic real transfer(input real gate, input real drain);
        real v, d;
        if (!CUBIC)
            return gate;
        v = (gate > GATE_REACH) ? GATE_REACH : ((gate < -GATE_REACH) ? -GATE_REACH : gate);
        d = (drain > DRAIN_REACH) ? DRAIN_REACH : ((drain < -DRAIN_REACH) ? -DRAIN_REACH : drain);
        return gate + v * (-K3 * v * v + B21 * v * d + B12 * d * d) + B3 * d * d * d;
    endfunction

    // ------------------------------------------------------------------------
    // Output current offset of each transconductor
    // ------------------------------------------------------------------------

    // Each transconductor draws once from a hash of SEED and its own number,
    // not from the noise generator, so that its draw does not depend on the
    // noise sequence or on the other transconductors.
    function automatic int unsigned scramble(input int unsigned value);
        value = (value ^ (value >> 16)) * 32'h7feb352d;
        value = (value ^ (value >> 15)) * 32'h846ca68b;
        return value ^ (value >> 16);
    endfunction

    function automatic real offset_draw(input int unsigned block);
        int unsigned key;
        real u1, u2;
        key = scramble(SEED * 32'd2654435761 + block);
        u1  = (real'(key >> 1) + 1.0) / 2147483649.0;
        u2  = (real'(scramble(key) >> 1) + 1.0) / 2147483649.0;
        return $sqrt(-2.0 * $ln(u1)) * $cos(TWO_PI * u2);
    endfunction

    // Gin, G1 and G2 take the unit's sigma
    real offset_x;
    real offset_y;

    initial begin
        offset_x = 0.0;
        offset_y = 0.0;
        if (OFFSET_ON) begin
            offset_x = OFFSET_UNIT * offset_draw(1) + OFFSET_UNIT * offset_draw(2)
                     + OFFSET_SELF * offset_draw(3) + OFFSET_CROSS * offset_draw(4);
            offset_y = OFFSET_UNIT * offset_draw(5) + OFFSET_DAMP * offset_draw(6);
        end
    end

    // ------------------------------------------------------------------------
    // Node equations
    // ------------------------------------------------------------------------

    real vin;
    real noise_x;
    real noise_y;

    task automatic slopes(
        input  real x, y, g_in, g_1, g_2, g_d, g_s, g_c, h_1, h_2, h_d, h_s, h_c,
        output real dx, dy, dg_in, dg_1, dg_2, dg_d, dg_s, dg_c, dh_1, dh_2, dh_d, dh_s, dh_c
    );
        dg_in = (vin - g_in) / tau_in;
        dg_1  = (y - g_1) / tau_integ;
        dg_2  = (x - g_2) / tau_integ;
        dg_d  = (y - g_d) / tau_damp;
        dg_s  = (x - g_s) / tau_self;
        dg_c  = (x - g_c) / tau_cross;

        dh_1  = (y - h_1) / load_integ;
        dh_2  = (x - h_2) / load_integ;
        dh_d  = (y - h_d) / load_damp;
        dh_s  = (x - h_s) / load_self;
        dh_c  = (x - h_c) / load_cross;

        dx = (gm_integ * transfer(g_1, -x) - gm_in * transfer(g_in, x)
              - gm_self * transfer(g_s, x) + gm_cross * transfer(g_c, -x) - cond_x * x
              - cb_integ * dh_2 - cb_self * dh_s - cb_cross * dh_c + noise_x + offset_x) / cap_x;
        dy = (-gm_integ * transfer(g_2, y) - gm_damp * transfer(g_d, y) - cond_y * y
              - cb_integ * dh_1 - cb_damp * dh_d + noise_y + offset_y) / cap_y;
    endtask

    // ------------------------------------------------------------------------
    // Noise sources
    // ------------------------------------------------------------------------

    // Flicker noise is a sum of first-order lowpass processes with poles a
    // half decade apart from 100 kHz to 100 MHz, each weighted by 1/f_k. The
    // sum lies 0.1 dB to 0.2 dB under 1/f over 1 MHz to 10 MHz and carries
    // 87% of the 1/f power over 10 MHz to 100 MHz, where flicker is about a
    // tenth of the white floor.
    localparam int  POLES         = 7;
    localparam int  FLICKER_EVERY = 5;
    localparam real LOWEST_POLE   = 1.0e5;
    localparam real POLE_RATIO    = 3.1622776601683795;
    localparam real FLICKER_SCALE = 2.0 * 1.1512925464970228 / 3.141592653589793;

    real flicker_x [POLES];
    real flicker_y [POLES];
    real decay     [POLES];
    real spread_x  [POLES];
    real spread_y  [POLES];

    initial begin
        real pole;
        real variance;
        for (int k = 0; k < POLES; k++) begin
            pole     = LOWEST_POLE * POLE_RATIO ** k;
            decay[k] = $exp(-TWO_PI * pole * STEP * FLICKER_EVERY);
            // density N_k of branch k gives a variance N_k pole pi / 2
            variance    = FLICKER_SCALE / pole * pole * 3.141592653589793 / 2.0;
            spread_x[k] = $sqrt(NOISE_X_WHITE * NOISE_X_CORNER * variance * (1.0 - decay[k] ** 2));
            spread_y[k] = $sqrt(NOISE_Y_WHITE * NOISE_Y_CORNER * variance * (1.0 - decay[k] ** 2));
            flicker_x[k] = 0.0;
            flicker_y[k] = 0.0;
        end
    end

    // A value held for one step with variance S / (2 STEP) has the one-sided
    // density S below the step rate.
    function automatic real white(input real density);
        return $sqrt(density / (2.0 * STEP)) * gauss();
    endfunction

    // The flicker processes change slowly against the step, so they are
    // drawn every FLICKER_EVERY steps and held between.
    int  flicker_count = 0;
    real flicker_sum_x = 0.0;
    real flicker_sum_y = 0.0;

    task automatic draw_noise();
        if (flicker_count == 0) begin
            flicker_sum_x = 0.0;
            flicker_sum_y = 0.0;
            for (int k = 0; k < POLES; k++) begin
                flicker_x[k] = decay[k] * flicker_x[k] + spread_x[k] * gauss();
                flicker_y[k] = decay[k] * flicker_y[k] + spread_y[k] * gauss();
                flicker_sum_x = flicker_sum_x + flicker_x[k];
                flicker_sum_y = flicker_sum_y + flicker_y[k];
            end
        end
        flicker_count = (flicker_count + 1) % FLICKER_EVERY;
        noise_x = white(NOISE_X_WHITE) + flicker_sum_x;
        noise_y = white(NOISE_Y_WHITE) + flicker_sum_y;
        vin = vin + white(NOISE_SOURCE);
    endtask

    // ------------------------------------------------------------------------
    // Two-integrator loop, second-order Runge-Kutta
    // ------------------------------------------------------------------------

    real x, y, g_in, g_1, g_2, g_d, g_s, g_c, h_1, h_2, h_d, h_s, h_c;
    real k_x, k_y, k_in, k_1, k_2, k_d, k_s, k_c, l_1, l_2, l_d, l_s, l_c;
    real m_x, m_y, m_in, m_1, m_2, m_d, m_s, m_c, n_1, n_2, n_d, n_s, n_c;
    bit  running;

    task automatic rest();
        x    = 0.0;
        y    = 0.0;
        g_in = 0.0;
        g_1  = 0.0;
        g_2  = 0.0;
        g_d  = 0.0;
        g_s  = 0.0;
        g_c  = 0.0;
        h_1  = 0.0;
        h_2  = 0.0;
        h_d  = 0.0;
        h_s  = 0.0;
        h_c  = 0.0;
    endtask

    initial rest();

    always #(STEP_NS) begin
        running = mid_en && en[4] && !pre;
        vin     = inp - inn;
        noise_x = 0.0;
        noise_y = 0.0;

        if (!running || calibrating) begin
            rest();
        end else begin
            if (NOISE_ON)
                draw_noise();
            slopes(x, y, g_in, g_1, g_2, g_d, g_s, g_c, h_1, h_2, h_d, h_s, h_c,
                   k_x, k_y, k_in, k_1, k_2, k_d, k_s, k_c, l_1, l_2, l_d, l_s, l_c);
            slopes(x + STEP * k_x, y + STEP * k_y, g_in + STEP * k_in, g_1 + STEP * k_1,
                   g_2 + STEP * k_2, g_d + STEP * k_d, g_s + STEP * k_s, g_c + STEP * k_c,
                   h_1 + STEP * l_1, h_2 + STEP * l_2, h_d + STEP * l_d, h_s + STEP * l_s,
                   h_c + STEP * l_c,
                   m_x, m_y, m_in, m_1, m_2, m_d, m_s, m_c, n_1, n_2, n_d, n_s, n_c);
            x    = x    + STEP / 2.0 * (k_x  + m_x);
            y    = y    + STEP / 2.0 * (k_y  + m_y);
            g_in = g_in + STEP / 2.0 * (k_in + m_in);
            g_1  = g_1  + STEP / 2.0 * (k_1  + m_1);
            g_2  = g_2  + STEP / 2.0 * (k_2  + m_2);
            g_d  = g_d  + STEP / 2.0 * (k_d  + m_d);
            g_s  = g_s  + STEP / 2.0 * (k_s  + m_s);
            g_c  = g_c  + STEP / 2.0 * (k_c  + m_c);
            h_1  = h_1  + STEP / 2.0 * (l_1  + n_1);
            h_2  = h_2  + STEP / 2.0 * (l_2  + n_2);
            h_d  = h_d  + STEP / 2.0 * (l_d  + n_d);
            h_s  = h_s  + STEP / 2.0 * (l_s  + n_s);
            h_c  = h_c  + STEP / 2.0 * (l_c  + n_c);
        end

        vcm  = mid_en ? VDD / 2.0 : 0.0;
        outp = vcm + (calibrating ? oscillation() / 2.0 : running ? y / 2.0 : 0.0);
        outn = vcm - (calibrating ? oscillation() / 2.0 : running ? y / 2.0 : 0.0);
    end

endmodule
