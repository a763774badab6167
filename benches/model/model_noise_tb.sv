// ============================================================================
// model_noise_tb.sv   Model output noise record at one code
// ============================================================================

`timescale 1ns/1ps

module model_noise_tb #(
    parameter int    CODE   = 0,
    parameter string RECORD = "noise.txt"
);

    localparam real STEP_NS = 0.01;
    localparam int  SAMPLES = 1000000;

    real        inp;
    real        inn;
    real        outp;
    real        outn;
    real        vcm;
    logic [4:0] en;
    logic       pre;
    logic       mid_en;

    castor_gmc_model #(.SEED(11), .STEP_NS(STEP_NS)) dut (
        .inp    (inp),
        .inn    (inn),
        .outp   (outp),
        .outn   (outn),
        .vcm    (vcm),
        .en     (en),
        .pre    (pre),
        .mid_en (mid_en)
    );

    // ------------------------------------------------------------------------
    // Differential output, one sample a step, input held at VCM
    // ------------------------------------------------------------------------

    initial begin
        int file;

        mid_en = 1'b1;
        pre    = 1'b1;
        en     = {1'b1, 4'(CODE)};
        inp    = 0.6;
        inn    = 0.6;
        #(10.0);
        pre = 1'b0;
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
