// ============================================================================
// model_instance.svh   Model instance for the model testbenches
// ============================================================================
// The including module sets SEED, NOISE_ON and STEP_NS first.

real        inp;
real        inn;
real        outp;
real        outn;
real        vcm;
logic [4:0] en;
logic       pre;
logic       mid_en;
logic       cal = 1'b0;
logic       cal_clk;

castor_gmc_model #(.SEED(SEED), .NOISE_ON(NOISE_ON), .OFFSET_ON(NOISE_ON), .STEP_NS(STEP_NS)) dut (
    .inp     (inp),
    .inn     (inn),
    .outp    (outp),
    .outn    (outn),
    .vcm     (vcm),
    .en      (en),
    .pre     (pre),
    .mid_en  (mid_en),
    .cal     (cal),
    .cal_clk (cal_clk)
);

// Precharge, then run at one code with no input
task automatic wake(input int code);
    mid_en = 1'b1;
    pre    = 1'b1;
    en     = {1'b1, 4'(code)};
    inp    = 0.0;
    inn    = 0.0;
    #(10.0);
    pre = 1'b0;
endtask
