// ============================================================================
// model_cutoff_tb.sv   Model -3 dB frequency at every code
// ============================================================================

`timescale 1ns/1ps

module model_cutoff_tb;

    localparam real STEP_NS   = 0.02;
    localparam real AMPLITUDE = 0.01;
    localparam real LOWEST    = 40.0;
    localparam real HIGHEST   = 600.0;
    localparam int  HALVINGS  = 11;
    localparam real TWO_PI    = 6.283185307179586;

    localparam int SEED     = 7;
    localparam bit NOISE_ON = 1'b0;

    `include "model_instance.svh"

    // ------------------------------------------------------------------------
    // Input drive
    // ------------------------------------------------------------------------

    task automatic drive(input real differential);
        inp = vcm + differential / 2.0;
        inn = vcm - differential / 2.0;
    endtask

    // Output averaged after the loop has settled
    task automatic settled(input real differential, output real average);
        drive(differential);
        #(200.0);
        average = 0.0;
        repeat (1000) begin
            #(STEP_NS);
            average = average + (outp - outn) / 1000.0;
        end
    endtask

    // Gain at DC from two levels, so the output offset drops out
    task automatic passband(output real gain);
        real high;
        real low;
        settled(AMPLITUDE, high);
        settled(-AMPLITUDE, low);
        gain = (high - low) / (2.0 * AMPLITUDE);
    endtask

    // Gain of a sine over whole periods, by quadrature demodulation
    task automatic response(input real megahertz, output real gain);
        real period;
        real phase;
        real in_phase;
        real quadrature;
        int  settle_steps;
        int  steps;
        period       = 1.0e3 / megahertz;
        settle_steps = $rtoi((20.0 + 2.0 * period) / STEP_NS);
        steps        = $rtoi(2.0 * period / STEP_NS);
        phase        = 0.0;
        in_phase     = 0.0;
        quadrature   = 0.0;
        repeat (settle_steps) begin
            drive(AMPLITUDE * $sin(phase));
            #(STEP_NS);
            phase = phase + TWO_PI * STEP_NS / period;
        end
        repeat (steps) begin
            drive(AMPLITUDE * $sin(phase));
            #(STEP_NS);
            in_phase   = in_phase + (outp - outn) * $sin(phase);
            quadrature = quadrature + (outp - outn) * $cos(phase);
            phase      = phase + TWO_PI * STEP_NS / period;
        end
        gain = 2.0 * $sqrt(in_phase ** 2 + quadrature ** 2) / real'(steps) / AMPLITUDE;
    endtask

    // ------------------------------------------------------------------------
    // Bisection on a log scale, every code
    // ------------------------------------------------------------------------

    initial begin
        real dc_gain;
        real gain;
        real low;
        real high;
        real middle;

        for (int code = 0; code < 16; code++) begin
            wake(code);
            passband(dc_gain);

            low  = LOWEST;
            high = HIGHEST;
            repeat (HALVINGS) begin
                middle = $sqrt(low * high);
                response(middle, gain);
                if (gain > dc_gain / $sqrt(2.0))
                    low = middle;
                else
                    high = middle;
            end
            $display("model_cutoff_mhz = %.4f code %0d", $sqrt(low * high), code);
        end
        $finish;
    end

endmodule
