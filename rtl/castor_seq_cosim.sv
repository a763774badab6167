// ============================================================================
// castor_seq_cosim.sv   castor_seq wrapper for ngspice d_cosim
// ============================================================================

`timescale 1ns/1ps

// Bit order
//   din  = {code[3:0], pd, rst_n, clk, bg_en, cal_req, osc}
//   dout = {ready, mid_en, pre, en[4:0], cal_busy, cal}
// d_cosim connects the first node of a bracketed list to the MSB, so a deck
// lists [code3 code2 code1 code0 pd rst_n clk bg_en cal_req osc] and
// [ready mid_en pre en4 en3 en2 en1 en0 cal_busy cal].
//
// The calibration bits are the low ones, so that a deck written for the
// wake-up alone, with seven inputs and eight outputs, still meets its own
// bits. ngspice then warns of the count, and the calibration inputs stay low.
module castor_seq_cosim #(
    parameter int PRECHARGE_CYCLES   = 3,
    parameter int SETTLE_CYCLES      = 5,
    parameter int CAL_DIVIDE         = 8,
    parameter int CAL_WINDOW_CYCLES  = 2048,
    parameter int CAL_SETTLE_CYCLES  = 64,
    parameter int CAL_TARGET         = 131,
    parameter int BG_INTERVAL_CYCLES = 62_500_000
) (
    input  wire [9:0] din,
    output wire [9:0] dout
);

    castor_seq #(
        .PRECHARGE_CYCLES   (PRECHARGE_CYCLES),
        .SETTLE_CYCLES      (SETTLE_CYCLES),
        .CAL_DIVIDE         (CAL_DIVIDE),
        .CAL_WINDOW_CYCLES  (CAL_WINDOW_CYCLES),
        .CAL_SETTLE_CYCLES  (CAL_SETTLE_CYCLES),
        .CAL_TARGET         (CAL_TARGET),
        .BG_INTERVAL_CYCLES (BG_INTERVAL_CYCLES)
    ) sequencer (
        .osc       (din[0]),
        .cal_req   (din[1]),
        .bg_en     (din[2]),
        .clk       (din[3]),
        .rst_n     (din[4]),
        .pd        (din[5]),
        .code      (din[9:6]),
        .cal       (dout[0]),
        .cal_busy  (dout[1]),
        .en        (dout[6:2]),
        .pre       (dout[7]),
        .mid_en    (dout[8]),
        .ready     (dout[9]),
        .cal_code  (),
        .cal_valid ()
    );

endmodule
