// ============================================================================
// castor_seq.sv   Castor-GMC wake-up sequencer
// ============================================================================

`timescale 1ns/1ps

module castor_seq #(
    parameter int PRECHARGE_CYCLES = 3,
    parameter int SETTLE_CYCLES    = 5
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pd,
    input  logic [3:0] code,
    output logic [4:0] en,
    output logic       pre,
    output logic       mid_en,
    output logic       ready
);

    // ------------------------------------------------------------------------
    // Counter sizing
    // ------------------------------------------------------------------------

    localparam int LONGEST     = (PRECHARGE_CYCLES > SETTLE_CYCLES) ? PRECHARGE_CYCLES
                                                                    : SETTLE_CYCLES;
    localparam int COUNT_WIDTH = (LONGEST > 1) ? $clog2(LONGEST) : 1;

    localparam logic [COUNT_WIDTH-1:0] PRECHARGE_LAST = COUNT_WIDTH'(PRECHARGE_CYCLES - 1);
    localparam logic [COUNT_WIDTH-1:0] SETTLE_LAST    = COUNT_WIDTH'(SETTLE_CYCLES - 1);

    if (PRECHARGE_CYCLES < 1 || SETTLE_CYCLES < 1) begin : bad_counts
        $error("castor_seq: PRECHARGE_CYCLES and SETTLE_CYCLES must be at least 1");
    end

    // ------------------------------------------------------------------------
    // Asynchronous clear
    // ------------------------------------------------------------------------

    // Asynchronous path from pd (timing exception), so any pulse restarts all
    logic clear_n;

    assign clear_n = rst_n & ~pd;

    // ------------------------------------------------------------------------
    // pd synchroniser
    // ------------------------------------------------------------------------

    // The preset is released asynchronously by the pd fall, and the two stages
    // resolve that release against clk. D is tied low because pd is always
    // low while the preset is off.
    logic [1:0] pd_sync;
    logic       running;

    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n)
            pd_sync <= 2'b11;
        else
            pd_sync <= {pd_sync[0], 1'b0};
    end

    assign running = ~pd_sync[1];

    // ------------------------------------------------------------------------
    // Precharge and settle counts
    // ------------------------------------------------------------------------

    logic                   pre_held;
    logic [COUNT_WIDTH-1:0] count;

    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n) begin
            pre_held <= 1'b1;
            count    <= '0;
            en       <= '0;
            ready    <= 1'b0;
        end else if (running && !ready) begin
            if (pre_held) begin
                if (count == PRECHARGE_LAST) begin
                    pre_held <= 1'b0;
                    count    <= '0;
                    en       <= {1'b1, code};
                end else begin
                    count <= count + 1'b1;
                end
            end else if (count == SETTLE_LAST) begin
                ready <= 1'b1;
            end else begin
                count <= count + 1'b1;
            end
        end
    end

    // ------------------------------------------------------------------------
    // Unclocked outputs
    // ------------------------------------------------------------------------

    // Asynchronous path from pd (timing exception), so VCM starts at once
    assign mid_en = clear_n;
    assign pre    = clear_n & pre_held;

endmodule
