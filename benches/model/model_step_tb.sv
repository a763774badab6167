// ============================================================================
// model_step_tb.sv   Model step response at one code
// ============================================================================

`timescale 1ns/1ps

module model_step_tb #(
    parameter int    CODE    = 0,
    parameter string RECORD  = "model_step.txt",
    parameter real   STEP_NS = 0.01
);

    localparam real LEVEL   = 0.1;
    localparam real AT_NS   = 1.0;
    localparam real EDGE_NS = 0.05;
    localparam real SPAN_NS = 31.0;

    localparam int SEED     = 13;
    localparam bit NOISE_ON = 1'b0;

    `include "model_instance.svh"

    // ------------------------------------------------------------------------
    // Same step as the transistor record: 0 V until 1 ns, 50 ps edge
    // ------------------------------------------------------------------------

    initial begin
        int  file;
        real time_ns;
        real level;

        wake(CODE);
        #(100.0);

        file = $fopen(RECORD, "w");
        if (file == 0) begin
            $display("Error: cannot write %s", RECORD);
            $fatal(1);
        end
        time_ns = 0.0;
        $fwrite(file, "%.6e %.6e\n", 0.0, outp - outn);
        while (time_ns < SPAN_NS) begin
            if (time_ns <= AT_NS)
                level = 0.0;
            else if (time_ns >= AT_NS + EDGE_NS)
                level = LEVEL;
            else
                level = LEVEL * (time_ns - AT_NS) / EDGE_NS;
            inp = vcm + level / 2.0;
            inn = vcm - level / 2.0;
            #(STEP_NS);
            time_ns = time_ns + STEP_NS;
            $fwrite(file, "%.6e %.6e\n", time_ns * 1.0e-9, outp - outn);
        end
        $fclose(file);
        $display("model_span_ns = %.3f", $realtime);
        $finish;
    end

endmodule
