// ============================================================================
// model_tone_tb.sv   Model HD3 of one tone at one code
// ============================================================================

`timescale 1ns/1ps

module model_tone_tb #(
    parameter int  CODE      = 0,
    parameter real AMPLITUDE = 0.15,
    parameter real MEGAHERTZ = 30.0
);

    localparam real STEP_NS = 0.01;
    localparam real TWO_PI  = 6.283185307179586;
    localparam int  PERIODS = 2;

    localparam int SEED     = 17;
    localparam bit NOISE_ON = 1'b0;

    `include "model_instance.svh"

    // ------------------------------------------------------------------------
    // One period to settle, then fundamental and third harmonic by correlation
    // ------------------------------------------------------------------------

    initial begin
        real period;
        real phase;
        real output_v;
        real first [2];
        real third [2];
        int  steps;

        wake(CODE);
        #(40.0);

        period = 1.0e3 / MEGAHERTZ;
        steps  = $rtoi(period / STEP_NS + 0.5);
        phase  = 0.0;
        first  = '{0.0, 0.0};
        third  = '{0.0, 0.0};
        repeat ((PERIODS + 1) * steps) begin
            inp = vcm + AMPLITUDE * $sin(phase) / 2.0;
            inn = vcm - AMPLITUDE * $sin(phase) / 2.0;
            #(STEP_NS);
            phase = phase + TWO_PI * STEP_NS / period;
            if (phase > TWO_PI * 1.0) begin
                output_v = outp - outn;
                first[0] = first[0] + output_v * $sin(phase);
                first[1] = first[1] + output_v * $cos(phase);
                third[0] = third[0] + output_v * $sin(3.0 * phase);
                third[1] = third[1] + output_v * $cos(3.0 * phase);
            end
        end
        $display("model_hd3_db = %.4f",
                 10.0 * $log10((first[0] ** 2 + first[1] ** 2) / (third[0] ** 2 + third[1] ** 2)));
        $finish;
    end

endmodule
