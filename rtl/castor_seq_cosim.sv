// ============================================================================
// castor_seq_cosim.sv   castor_seq wrapper for ngspice d_cosim
// ============================================================================

`timescale 1ns/1ps

// Bit order
//   din  = {code[3:0], pd, rst_n, clk}
//   dout = {ready, mid_en, pre, en[4:0]}
// d_cosim connects the first node of a bracketed list to the MSB, so a deck
// lists [code3 code2 code1 code0 pd rst_n clk] and
// [ready mid_en pre en4 en3 en2 en1 en0].
module castor_seq_cosim #(
    parameter int PRECHARGE_CYCLES = 3,
    parameter int SETTLE_CYCLES    = 5
) (
    input  wire [6:0] din,
    output wire [7:0] dout
);

    castor_seq #(
        .PRECHARGE_CYCLES (PRECHARGE_CYCLES),
        .SETTLE_CYCLES    (SETTLE_CYCLES)
    ) sequencer (
        .clk    (din[0]),
        .rst_n  (din[1]),
        .pd     (din[2]),
        .code   (din[6:3]),
        .en     (dout[4:0]),
        .pre    (dout[5]),
        .mid_en (dout[6]),
        .ready  (dout[7])
    );

endmodule
