// ============================================================================
// castor_gmc_model.sv   Castor-GMC real-number model
// ============================================================================

`timescale 1ns/1ps

module castor_gmc_model #(
    parameter int  SEED     = 1,
    parameter bit  NOISE_ON = 1'b1,
    parameter real STEP_NS  = 0.01
) (
    input  real        inp,
    input  real        inn,
    output real        outp,
    output real        outn,
    output real        vcm,
    input  logic [4:0] en,
    input  logic       pre,
    input  logic       mid_en
);

    // ------------------------------------------------------------------------
    // Corner parameters
    // ------------------------------------------------------------------------

    // castor_gmc_params.svh is written by the model bench for one corner and
    // found on the include path: VDD, G0, GH, C0, CU, K3, NOISE_UV and
    // OFFSET_SIGMA_MV
    `include "castor_gmc_params.svh"

    // ------------------------------------------------------------------------
    // Design ratios
    // ------------------------------------------------------------------------

    localparam real Q         = 0.7071;     // damping transconductor sqrt(2) gm
    localparam real GAIN      = 1.0;        // input transconductor equal to gm
    localparam real STEP      = STEP_NS * 1.0e-9;
    localparam real UNITS_H   = GH / G0;

    // ------------------------------------------------------------------------
    // Seeded Gaussian source
    // ------------------------------------------------------------------------

    // Own 31-bit generator, so the sequence is the same in every simulator
    int unsigned state = SEED * 32'd2654435761 + 32'd12345;

    function automatic real uniform();
        state = state * 32'd1103515245 + 32'd12345;
        return (real'(state >> 1) + 1.0) / 2147483649.0;
    endfunction

    function automatic real gauss();
        real u1, u2;
        u1 = uniform();
        u2 = uniform();
        return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
    endfunction

    // ------------------------------------------------------------------------
    // Transconductance and capacitance of the code
    // ------------------------------------------------------------------------

    real code;
    real gm;
    real cap;
    real omega;

    always @* begin
        code  = real'(en[3:0]);
        gm    = GH + code * G0;
        cap   = C0 + (UNITS_H + code) * CU;
        omega = gm / cap;
    end

    // ------------------------------------------------------------------------
    // Transconductor, normalised to gm
    // ------------------------------------------------------------------------

    // A compressive cell limits as a tanh with the same cubic term, so the
    // transfer never folds back at large swing
    localparam real LIMIT = (K3 > 0.0) ? 1.0 / $sqrt(3.0 * K3) : 0.0;

    function automatic real transfer(input real differential);
        if (K3 > 0.0)
            return LIMIT * $tanh(differential / LIMIT);
        return differential * (1.0 - K3 * differential ** 2);
    endfunction

    // ------------------------------------------------------------------------
    // Output offset of this instance
    // ------------------------------------------------------------------------

    real offset;

    initial offset = OFFSET_SIGMA_MV * 1.0e-3 * gauss();

    // ------------------------------------------------------------------------
    // Two-integrator loop
    // ------------------------------------------------------------------------

    // Differential states of nodes X and Y. Each node takes a white noise
    // increment of density N, which gives an output variance N Q / omega,
    // so N is set from the transistors' integrated output noise.
    real x;
    real y;
    real vin;
    real density;
    bit  running;

    initial begin
        x = 0.0;
        y = 0.0;
    end

    always #(STEP_NS) begin
        running = mid_en && en[4] && !pre;
        vin     = inp - inn;

        if (!running) begin
            x = 0.0;
            y = 0.0;
        end else begin
            density = NOISE_ON ? (NOISE_UV * 1.0e-6) ** 2 * omega / Q : 0.0;
            x = x + STEP * omega * (GAIN * transfer(vin) - transfer(y))
                  + (NOISE_ON ? $sqrt(density * STEP) * gauss() : 0.0);
            y = y + STEP * omega * (transfer(x) - transfer(y) / Q)
                  + (NOISE_ON ? $sqrt(density * STEP) * gauss() : 0.0);
        end

        vcm  = mid_en ? VDD / 2.0 : 0.0;
        outp = vcm + (running ? (y + offset) / 2.0 : 0.0);
        outn = vcm - (running ? (y + offset) / 2.0 : 0.0);
    end

endmodule
