// ============================================================================
// seq_smoke_tb.sv   Short Icarus smoke test of castor_seq
// ============================================================================

`timescale 1ns/1ps

module seq_smoke_tb;

    // ------------------------------------------------------------------------
    // Settings
    // ------------------------------------------------------------------------

    localparam int  PRECHARGE_CYCLES = 3;
    localparam int  SETTLE_CYCLES    = 5;
    localparam int  RELEASE_EDGE     = 2 + PRECHARGE_CYCLES;
    localparam int  READY_EDGE       = RELEASE_EDGE + SETTLE_CYCLES;
    localparam real PERIOD           = 4.0;
    localparam real RELEASE_LIMIT    = 20.0;
    localparam real READY_LIMIT      = 44.0;

    // ------------------------------------------------------------------------
    // Device under test
    // ------------------------------------------------------------------------

    logic       clk;
    logic       rst_n;
    logic       pd;
    logic [3:0] code;
    logic [4:0] en;
    logic       pre;
    logic       mid_en;
    logic       ready;
    logic       cal;
    logic       cal_busy;
    logic [3:0] cal_code;
    logic       cal_valid;

    castor_seq #(
        .PRECHARGE_CYCLES (PRECHARGE_CYCLES),
        .SETTLE_CYCLES    (SETTLE_CYCLES)
    ) dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .pd        (pd),
        .code      (code),
        .osc       (1'b0),
        .cal_req   (1'b0),
        .bg_en     (1'b0),
        .en        (en),
        .pre       (pre),
        .mid_en    (mid_en),
        .ready     (ready),
        .cal       (cal),
        .cal_busy  (cal_busy),
        .cal_code  (cal_code),
        .cal_valid (cal_valid)
    );

    initial clk = 1'b0;
    always #(PERIOD / 2) clk = ~clk;

    // ------------------------------------------------------------------------
    // Scoring
    // ------------------------------------------------------------------------

    int passed = 0;
    int failed = 0;

    task automatic check(input bit condition, input string name);
        if (condition) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL  %8.3f ns  %s", $realtime, name);
        end
    endtask

    // Checked on every output change from the first reset onwards, so a
    // glitch to X between the timed checks is caught as well. The outputs are
    // packed into one net first because $isunknown of a concatenation
    // returns 1 for known values in Icarus 13.
    logic [7:0] outputs;
    bit         watch_unknown = 1'b0;

    assign outputs = {ready, mid_en, pre, en};

    always @(outputs) begin
        if (watch_unknown && $isunknown(outputs)) begin
            failed++;
            $display("FAIL  %8.3f ns  unknown output {ready, mid_en, pre, en} = %b",
                     $realtime, outputs);
        end
    end

    // ------------------------------------------------------------------------
    // Wake-up run
    // ------------------------------------------------------------------------

    // Without a pulse, pd falls 0.2 ns after a rising edge (the worst phase).
    // With one, pd is raised 1 ns after the edge and falls again pulse_width
    // later, still before the next edge. The edges are then counted up to the
    // release of pre and the rise of ready.
    task automatic wake(input string label, input realtime pulse_width);
        realtime    fall_time;
        realtime    release_time;
        realtime    ready_time;
        int         release_edge;
        int         ready_edge;
        bit         order_kept;
        logic [4:0] en_expected;

        release_edge = 0;
        ready_edge   = 0;
        release_time = 0.0;
        ready_time   = 0.0;
        order_kept   = 1'b1;
        en_expected  = {1'b1, code};

        @(posedge clk);
        if (pulse_width > 0.0) begin
            #1.0 pd = 1'b1;
            #0.1;
            check(en == 5'b0 && !pre && !mid_en && !ready,
                  {label, ": every output drops at once on the pd rise"});
            #(pulse_width - 0.1) pd = 1'b0;
        end else begin
            #0.2 pd = 1'b0;
        end
        fall_time = $realtime;

        #0.1;
        check(mid_en && pre && en == 5'b0 && !ready,
              {label, ": mid_en and pre rise on the pd fall, before any edge"});

        for (int edge_index = 1; edge_index <= READY_EDGE + 2; edge_index++) begin
            @(posedge clk);
            #0.1;
            if (release_edge == 0 && !pre) begin
                release_edge = edge_index;
                release_time = $realtime - 0.1 - fall_time;
                check(en == en_expected,
                      {label, ": en = {1, code} at the precharge release"});
            end
            if (ready_edge == 0 && ready) begin
                ready_edge = edge_index;
                ready_time = $realtime - 0.1 - fall_time;
            end
            if ((pre && en != 5'b0) || (ready && (pre || en != en_expected)) || !mid_en)
                order_kept = 1'b0;
        end

        check(release_edge == RELEASE_EDGE,
              $sformatf("%s: pre released at edge %0d (expected %0d)",
                        label, release_edge, RELEASE_EDGE));
        check(ready_edge == READY_EDGE,
              $sformatf("%s: ready rose at edge %0d (expected %0d)",
                        label, ready_edge, READY_EDGE));
        check(release_edge > 0 && release_time <= RELEASE_LIMIT,
              $sformatf("%s: precharge ends %0.2f ns after the pd fall (limit %0.1f ns)",
                        label, release_time, RELEASE_LIMIT));
        check(ready_edge > 0 && ready_time <= READY_LIMIT,
              $sformatf("%s: ready %0.2f ns after the pd fall (limit %0.1f ns)",
                        label, ready_time, READY_LIMIT));
        check(order_kept, {label, ": en off in precharge, ready only with en applied"});

        $display("INFO  %s: pre released %0.2f ns and ready %0.2f ns after the pd fall",
                 label, release_time, ready_time);
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    initial begin
        rst_n = 1'b0;
        pd    = 1'b1;
        code  = 4'd9;

        #1 watch_unknown = 1'b1;
        check(en == 5'b0 && !pre && !mid_en && !ready, "reset: every output low");

        // Reset released, pd still high
        #(3 * PERIOD) rst_n = 1'b1;
        repeat (4) @(posedge clk);
        #0.1;
        check(en == 5'b0 && !pre && !mid_en && !ready, "power-down: every output low");

        // Normal wake-up
        wake("first wake", 0.0);

        // code is held from the run start
        code = 4'd6;
        repeat (2) @(posedge clk);
        #0.1;
        check(en == 5'b11001, "code change after the run start is ignored");

        // Sub-cycle pd pulse while ready is high
        wake("1 ns pd pulse", 1.0);

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "seq_smoke_tb failed");
        $finish;
    end

    initial begin
        #2000;
        $fatal(1, "seq_smoke_tb timed out");
    end

endmodule
