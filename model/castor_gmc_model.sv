// ============================================================================
// castor_gmc_model.sv   Castor-GMC real-number model
// ============================================================================

`timescale 1ns/1ps

module castor_gmc_model #(
    parameter int  SEED    = 1,
    parameter real STEP_NS = 0.005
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
    // found on the include path: VDD, G0, GH, C0, CU, NOISE_UV, OFFSET_SIGMA_MV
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
            density = (NOISE_UV * 1.0e-6) ** 2 * omega / Q;
            x = x + STEP * omega * (GAIN * vin - y) + $sqrt(density * STEP) * gauss();
            y = y + STEP * omega * (x - y / Q)      + $sqrt(density * STEP) * gauss();
        end

        vcm  = mid_en ? VDD / 2.0 : 0.0;
        outp = vcm + (running ? (y + offset) / 2.0 : 0.0);
        outn = vcm - (running ? (y + offset) / 2.0 : 0.0);
    end

endmodule
