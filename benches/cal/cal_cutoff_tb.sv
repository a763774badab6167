// ============================================================================
// cal_cutoff_tb.sv   The calibration search around the model's oscillator
// ============================================================================

`timescale 1ns/1ps

module cal_cutoff_tb;

    logic       clk     = 1'b0;
    logic       rst_n   = 1'b1;
    logic       start   = 1'b0;
    logic       osc;
    logic       busy;
    logic       finish;
    logic [3:0] trial;
    logic [3:0] best;
    real        outp, outn, vcm;

    always #2.0 clk = ~clk;

    // The normal-mode equations are not needed in calibration, so the model
    // steps at 1 ns and its output is left unread.
    castor_gmc_model #(
        .NOISE_ON  (1'b0),
        .OFFSET_ON (1'b0),
        .STEP_NS   (1.0)
    ) model (
        .inp     (0.0),
        .inn     (0.0),
        .outp    (outp),
        .outn    (outn),
        .vcm     (vcm),
        .en      ({1'b1, trial}),
        .pre     (1'b0),
        .mid_en  (1'b1),
        .cal     (1'b1),
        .cal_clk (osc)
    );

    castor_cal search (
        .clk     (clk),
        .rst_n   (rst_n),
        .clear_n (rst_n),
        .osc     (osc),
        .start   (start),
        .busy    (busy),
        .finish  (finish),
        .trial   (trial),
        .best    (best)
    );

    // The reset falls after time zero, so that the clears see an edge
    initial begin
        #1 rst_n = 1'b0;
        repeat (4) @(negedge clk);
        rst_n = 1'b1;
        @(negedge clk);
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        fork
            begin
                // busy falls on the edge that takes the last decision
                wait (busy === 1'b1);
                wait (busy === 1'b0);
                @(negedge clk);
                $display("cal_code = %0d", best);
            end
            begin
                #100us;
                $display("Error: no result within 100 us");
            end
        join_any
        $finish;
    end

endmodule
