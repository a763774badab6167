// ============================================================================
// castor_seq.sv   Castor-GMC wake-up and calibration sequencer
// ============================================================================

`timescale 1ns/1ps

// BG_INTERVAL_CYCLES is 250 ms of power-down between background runs: a run
// takes at most 227 nC at ff_hot, and the leakage there leaves 1.17 uA of
// the power-down current's 3 uA (datasheet, calibration).
module castor_seq #(
    parameter int PRECHARGE_CYCLES   = 3,
    parameter int SETTLE_CYCLES      = 5,
    parameter int CAL_DIVIDE         = 8,
    parameter int CAL_WINDOW_CYCLES  = 2048,
    parameter int CAL_SETTLE_CYCLES  = 64,
    parameter int CAL_TARGET         = 131,
    parameter int BG_INTERVAL_CYCLES = 62_500_000
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pd,
    input  logic [3:0] code,
    input  logic       osc,
    input  logic       cal_req,
    input  logic       bg_en,
    output logic [4:0] en,
    output logic       pre,
    output logic       mid_en,
    output logic       ready,
    output logic       cal,
    output logic       cal_busy,
    output logic [3:0] cal_code,
    output logic       cal_valid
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
    if (BG_INTERVAL_CYCLES < 2) begin : bad_interval
        $error("castor_seq: BG_INTERVAL_CYCLES must be at least 2");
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
    logic [4:0]             wake_en;
    logic [3:0]             wake_code;

    assign wake_code = cal_valid ? cal_code : code;

    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n) begin
            pre_held <= 1'b1;
            count    <= '0;
            wake_en  <= '0;
            ready    <= 1'b0;
        end else if (running && !ready) begin
            if (pre_held) begin
                if (count == PRECHARGE_LAST) begin
                    pre_held <= 1'b0;
                    count    <= '0;
                    wake_en  <= {1'b1, wake_code};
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
    // Calibration clear and pd synchroniser
    // ------------------------------------------------------------------------

    // A calibration run exists only while pd is high. The pd fall clears it
    // asynchronously (timing exception), so cal and the run's en, pre and
    // mid_en drop at once and the wake-up above starts as from power-down.
    logic       run_clear_n;
    logic [1:0] idle_sync;
    logic       idle;

    assign run_clear_n = rst_n & pd;

    // The registers that outlive a burst see pd only through these two flops
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            idle_sync <= 2'b00;
        else
            idle_sync <= {idle_sync[0], pd};
    end

    assign idle = idle_sync[1];

    // ------------------------------------------------------------------------
    // Requests and background interval
    // ------------------------------------------------------------------------

    localparam int BG_WIDTH = $clog2(BG_INTERVAL_CYCLES);

    localparam logic [BG_WIDTH-1:0] BG_RELOAD = BG_WIDTH'(BG_INTERVAL_CYCLES - 2);

    typedef enum logic [1:0] {
        RUN_IDLE      = 2'd0,
        RUN_PRECHARGE = 2'd1,
        RUN_MEASURE   = 2'd2,
        RUN_RESTORE   = 2'd3
    } run_phase_t;

    run_phase_t          run_phase;
    logic                request_seen;
    logic                request;
    logic                background_due;
    logic                start_run;
    logic                run_started;
    logic [BG_WIDTH-1:0] background_wait;

    // A run starts on a rising edge of cal_req in power-down. An edge during
    // a burst is refused and not held over.
    assign request        = idle & cal_req & ~request_seen;
    assign background_due = idle & bg_en & (background_wait == '0);
    assign start_run      = (run_phase == RUN_IDLE) & (request | background_due);

    // The interval runs from one start to the next and counts power-down
    // cycles only, so the rate holds against the time that sets the
    // power-down current average. A start that a pd fall cuts short still
    // counts.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            request_seen    <= 1'b0;
            run_started     <= 1'b0;
            background_wait <= '0;
        end else begin
            request_seen <= cal_req;
            run_started  <= start_run;
            if (run_started)
                background_wait <= BG_RELOAD;
            else if (idle && background_wait != '0)
                background_wait <= background_wait - 1'b1;
        end
    end

    // ------------------------------------------------------------------------
    // Calibration run
    // ------------------------------------------------------------------------

    // The precharge is as long as the longest one of a wake-up, synchroniser
    // cycles included, because mid_en rises with it. After cal falls, X and
    // Y are tied to VCM again for PRECHARGE_CYCLES before power-down.
    localparam int RUN_WIDTH = $clog2(PRECHARGE_CYCLES + 2);

    localparam logic [RUN_WIDTH-1:0] RUN_PRECHARGE_LAST = RUN_WIDTH'(PRECHARGE_CYCLES + 1);
    localparam logic [RUN_WIDTH-1:0] RUN_RESTORE_LAST   = RUN_WIDTH'(PRECHARGE_CYCLES - 1);

    logic [RUN_WIDTH-1:0] run_count;
    logic                 run_mid_en;
    logic                 run_pre;
    logic                 measure_start;
    logic                 measure_finish;
    logic                 measuring;
    logic [3:0]           trial;
    logic [3:0]           best;
    logic                 commit;

    assign measure_start = run_phase == RUN_PRECHARGE && run_count == RUN_PRECHARGE_LAST;

    always_ff @(posedge clk or negedge run_clear_n) begin
        if (!run_clear_n) begin
            run_phase  <= RUN_IDLE;
            run_count  <= '0;
            run_mid_en <= 1'b0;
            run_pre    <= 1'b0;
        end else begin
            case (run_phase)
                RUN_IDLE: begin
                    if (start_run) begin
                        run_phase  <= RUN_PRECHARGE;
                        run_count  <= '0;
                        run_mid_en <= 1'b1;
                        run_pre    <= 1'b1;
                    end
                end

                RUN_PRECHARGE: begin
                    if (measure_start) begin
                        run_phase <= RUN_MEASURE;
                        run_pre   <= 1'b0;
                    end else begin
                        run_count <= run_count + 1'b1;
                    end
                end

                RUN_MEASURE: begin
                    if (measure_finish) begin
                        run_phase <= RUN_RESTORE;
                        run_count <= '0;
                        run_pre   <= 1'b1;
                    end
                end

                default: begin
                    if (run_count == RUN_RESTORE_LAST) begin
                        run_phase  <= RUN_IDLE;
                        run_mid_en <= 1'b0;
                        run_pre    <= 1'b0;
                    end else begin
                        run_count <= run_count + 1'b1;
                    end
                end
            endcase
        end
    end

    castor_cal #(
        .DIVIDE        (CAL_DIVIDE),
        .WINDOW_CYCLES (CAL_WINDOW_CYCLES),
        .SETTLE_CYCLES (CAL_SETTLE_CYCLES),
        .TARGET        (CAL_TARGET)
    ) calibration (
        .clk     (clk),
        .rst_n   (rst_n),
        .clear_n (run_clear_n),
        .osc     (osc),
        .start   (measure_start),
        .busy    (measuring),
        .finish  (measure_finish),
        .trial   (trial),
        .best    (best)
    );

    // ------------------------------------------------------------------------
    // Result
    // ------------------------------------------------------------------------

    // commit is a flop outside the pd clear, so a pd fall at the end of the
    // restore either commits the whole code or none of it. An aborted run
    // never reaches it.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            commit    <= 1'b0;
            cal_code  <= 4'b0000;
            cal_valid <= 1'b0;
        end else begin
            commit <= run_phase == RUN_RESTORE && run_count == RUN_RESTORE_LAST;
            if (commit) begin
                cal_code  <= best;
                cal_valid <= 1'b1;
            end
        end
    end

    // ------------------------------------------------------------------------
    // Unclocked outputs
    // ------------------------------------------------------------------------

    // Asynchronous path from pd (timing exception), so VCM starts at once.
    // At a pd fall in a run, clear_n rises as the run's flops clear, so
    // mid_en and pre may dip for a gate delay, far shorter than the mid-rail
    // or the precharge switches can follow.
    assign mid_en   = clear_n | run_mid_en;
    assign pre      = (clear_n & pre_held) | run_pre;
    assign en       = wake_en | {measuring, trial};
    assign cal      = measuring;
    assign cal_busy = run_mid_en | commit;

endmodule
