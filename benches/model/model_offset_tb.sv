// ============================================================================
// model_offset_tb.sv   Model output offset of many seeded instances
// ============================================================================

`timescale 1ns/1ps

module model_offset_tb #(
    parameter int CODE      = 0,
    parameter int INSTANCES = 200
);

    localparam int  AVERAGED  = 5;
    localparam real STEP_NS   = 0.02;
    localparam real SETTLE_NS = 12.0;

    real        inp;
    real        inn;
    real        vcm [INSTANCES];
    real        outp [INSTANCES];
    real        outn [INSTANCES];
    real        average [INSTANCES];
    logic [4:0] en;
    logic       pre;
    logic       mid_en;
    logic       cal = 1'b0;
    logic       cal_clk [INSTANCES];

    for (genvar index = 0; index < INSTANCES; index++) begin : instance_array
        castor_gmc_model #(.SEED(1000 + index), .NOISE_ON(1'b0), .STEP_NS(STEP_NS)) dut (
            .inp    (inp),
            .inn    (inn),
            .outp   (outp[index]),
            .outn   (outn[index]),
            .vcm    (vcm[index]),
            .en     (en),
            .pre    (pre),
            .mid_en (mid_en),
            .cal    (cal),
            .cal_clk(cal_clk[index])
        );
    end

    // ------------------------------------------------------------------------
    // Input at VCM, outputs averaged after settling
    // ------------------------------------------------------------------------

    // The offset currents start at the precharge release. The slowest pole,
    // near 150 MHz, decays by e in about 1.5 ns, so 12 ns leaves under 0.1%
    // of the offset unsettled.
    initial begin
        mid_en = 1'b1;
        pre    = 1'b1;
        en     = {1'b1, 4'(CODE)};
        inp    = 0.6;
        inn    = 0.6;
        #(1.0);
        pre = 1'b0;
        #(SETTLE_NS);

        foreach (average[index])
            average[index] = 0.0;
        repeat (AVERAGED) begin
            #(STEP_NS);
            foreach (average[index])
                average[index] = average[index] + (outp[index] - outn[index]) / AVERAGED;
        end

        foreach (average[index])
            $display("model_offset_mv = %.6f", average[index] * 1.0e3);
        $finish;
    end

endmodule
