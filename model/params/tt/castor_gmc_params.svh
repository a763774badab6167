// ============================================================================
// castor_gmc_params.svh   Model parameters, tt (provisional)
// ============================================================================

localparam real VDD             = 1.2;
localparam real G0              = 69.58e-6;
localparam real GH              = 835.0e-6;
localparam real C0              = 1.2662e-12;
localparam real CU              = 2.07e-15;
localparam real NOISE_UV        = 207.0;
localparam real OFFSET_SIGMA_MV = 3.3;
