// ============================================================================
// model_hd3_tb.sv   Model HD3 against amplitude, frequency and code
// ============================================================================

`timescale 1ns/1ps

module model_hd3_tb;

    localparam real STEP_NS = 0.01;
    localparam real TWO_PI  = 6.283185307179586;
    localparam int  PERIODS = 4;

    real amplitudes_mvpp [5] = '{100.0, 200.0, 300.0, 400.0, 500.0};
    real frequencies_mhz [4] = '{10.0, 20.0, 30.0, 50.0};

    // Noise off, so that the harmonics are read without averaging
    localparam int SEED     = 5;
    localparam bit NOISE_ON = 1'b0;

    `include "model_instance.svh"

    // ------------------------------------------------------------------------
    // One tone, fundamental and third harmonic over whole periods
    // ------------------------------------------------------------------------

    task automatic tone(input real amplitude, input real megahertz, output real hd3_db);
        real period;
        real phase;
        real first [2];
        real third [2];
        real output_voltage;
        int  settle_steps;
        int  steps;
        period       = 1.0e3 / megahertz;
        settle_steps = $rtoi((60.0 + period) / STEP_NS);
        steps        = $rtoi(real'(PERIODS) * period / STEP_NS);
        phase        = 0.0;
        first        = '{0.0, 0.0};
        third        = '{0.0, 0.0};
        repeat (settle_steps + steps) begin
            inp = vcm + amplitude / 4.0 * $sin(phase);
            inn = vcm - amplitude / 4.0 * $sin(phase);
            #(STEP_NS);
            if (settle_steps > 0) begin
                settle_steps--;
            end else begin
                output_voltage = outp - outn;
                first[0] += output_voltage * $sin(phase);
                first[1] += output_voltage * $cos(phase);
                third[0] += output_voltage * $sin(3.0 * phase);
                third[1] += output_voltage * $cos(3.0 * phase);
            end
            phase = phase + TWO_PI * STEP_NS / period;
        end
        hd3_db = 10.0 * $log10((first[0] ** 2 + first[1] ** 2) / (third[0] ** 2 + third[1] ** 2));
    endtask

    // ------------------------------------------------------------------------
    // Sweep
    // ------------------------------------------------------------------------

    initial begin
        real hd3_db;

        for (int code = 0; code < 16; code++) begin
            wake(code);
            foreach (amplitudes_mvpp[level])
                foreach (frequencies_mhz[tone_index]) begin
                    tone(amplitudes_mvpp[level] * 1.0e-3, frequencies_mhz[tone_index], hd3_db);
                    $display("hd3_db = %.2f code %0d amplitude_mvpp %.0f frequency_mhz %.0f",
                             hd3_db, code, amplitudes_mvpp[level], frequencies_mhz[tone_index]);
                end
        end
        $finish;
    end

endmodule
