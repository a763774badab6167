// ============================================================================
// model_noise_tb.sv   Model output noise record at one code
// ============================================================================

`timescale 1ns/1ps

module model_noise_tb #(
    parameter int    CODE   = 0,
    parameter string RECORD = "noise.txt"
);

    localparam real STEP_NS = 0.02;
    localparam int  SAMPLES = 500000;

    localparam int SEED     = 11;
    localparam bit NOISE_ON = 1'b1;

    `include "model_instance.svh"

    // ------------------------------------------------------------------------
    // Differential output, one sample a step, input held at VCM
    // ------------------------------------------------------------------------

    initial begin
        int file;

        wake(CODE);
        #(200.0);

        file = $fopen(RECORD, "w");
        if (file == 0) begin
            $display("Error: cannot write %s", RECORD);
            $fatal(1);
        end
        $fwrite(file, "# step_ns %g\n", STEP_NS);
        repeat (SAMPLES) begin
            #(STEP_NS);
            $fwrite(file, "%.6e\n", outp - outn);
        end
        $fclose(file);
        $finish;
    end

endmodule
