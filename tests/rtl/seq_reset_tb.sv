// ============================================================================
// seq_reset_tb.sv   castor_seq outputs known after reset
// ============================================================================

`timescale 1ns/1ps

module seq_reset_tb;

    // ------------------------------------------------------------------------
    // Settings
    // ------------------------------------------------------------------------

    // The case index counts pd in reset (low, high, x) fastest, then pd at
    // the release, the clock in reset (running, stopped low, stopped high,
    // stopped at x) and the clock after the release (running, stopped).
    // With pd high at the release a background run starts, which the second
    // reset cuts in its measurement, and a whole run follows that reset.
    localparam int  CASES         = 48;
    localparam int  WIDTH         = 15;
    localparam real PERIOD        = 4.0;
    localparam real OSC_HALF      = 1.7;
    localparam real CLOCK_SET     = 3.0;
    localparam real RESET_ON      = 5.0;
    localparam real CODE_KNOWN    = 20.0;
    localparam real PD_SET        = 40.0;
    localparam real CLOCK_CHANGE  = 45.0;
    localparam real RESET_OFF     = 51.0;
    localparam real SEQUENCE_END  = RESET_OFF + 20 * PERIOD;
    localparam real PULSE_ON      = SEQUENCE_END + 1.5;
    localparam real PULSE_WIDTH   = 1.0;
    localparam real RUN_END       = PULSE_ON + PULSE_WIDTH + 60 * PERIOD;
    localparam real LOOK_DELAY    = 0.001;

    // ------------------------------------------------------------------------
    // Scoring
    // ------------------------------------------------------------------------

    // Output bits found unknown in each case, kept across the whole run, and
    // the cases that ended with a committed calibration
    logic [WIDTH-1:0] found     [CASES];
    bit               completed [CASES];

    function automatic logic [WIDTH-1:0] unknown_bits(input logic [WIDTH-1:0] value);
        logic [WIDTH-1:0] mask;

        // Each bit is compared with 0 and 1 to avoid $isunknown, which
        // misreads concatenations in Icarus 13
        foreach (value[index])
            mask[index] = (value[index] !== 1'b0 && value[index] !== 1'b1);
        return mask;
    endfunction

    function automatic string mode_name(input int kind, input int mode);
        case (kind)
            0:       return (mode == 0) ? "low" : (mode == 1) ? "high" : "x";
            1:       return (mode == 0) ? "running" : (mode == 1) ? "stopped low"
                          : (mode == 2) ? "stopped high" : "stopped at x";
            default: return (mode == 0) ? "running" : "stopped";
        endcase
    endfunction

    // ------------------------------------------------------------------------
    // One sequencer for each case
    // ------------------------------------------------------------------------

    for (genvar index = 0; index < CASES; index++) begin : cases

        localparam int PD_RESET      = index % 3;
        localparam int PD_RELEASE    = (index / 3) % 2;
        localparam int CLOCK_RESET   = (index / 6) % 4;
        localparam int CLOCK_RELEASE = (index / 24) % 2;

        logic       clk;
        logic       rst_n;
        logic       pd;
        logic [3:0] code;
        logic [4:0] en;
        logic       pre;
        logic       mid_en;
        logic       ready;
        logic       osc;
        logic       cal_req;
        logic       bg_en;
        logic       cal;
        logic       cal_busy;
        logic [3:0] cal_code;
        logic       cal_valid;
        logic       ring     = 1'b0;
        bit         osc_on   = 1'b0;

        logic [WIDTH-1:0] outputs;
        bit               running  = 1'b0;
        bit               watching = 1'b0;
        string            label;

        // Short counts, so that a whole run fits in the test
        castor_seq #(
            .CAL_DIVIDE         (2),
            .CAL_WINDOW_CYCLES  (4),
            .CAL_SETTLE_CYCLES  (2),
            .CAL_TARGET         (1),
            .BG_INTERVAL_CYCLES (4)
        ) dut (
            .clk       (clk),
            .rst_n     (rst_n),
            .pd        (pd),
            .code      (code),
            .osc       (osc),
            .cal_req   (cal_req),
            .bg_en     (bg_en),
            .en        (en),
            .pre       (pre),
            .mid_en    (mid_en),
            .ready     (ready),
            .cal       (cal),
            .cal_busy  (cal_busy),
            .cal_code  (cal_code),
            .cal_valid (cal_valid)
        );

        assign outputs = {cal_valid, cal_code, cal_busy, cal, ready, mid_en, pre, en};

        // Oscillator, running while cal is high once the inputs are known
        always #(OSC_HALF) ring = ~ring;
        assign osc = osc_on ? (cal & ring) : 1'bx;

        // Clock
        always #(PERIOD / 2)
            if (running)
                clk = (clk === 1'b1) ? 1'b0 : 1'b1;

        // Outputs judged at set points and on every change after reset
        task automatic look(input string when);
            logic [WIDTH-1:0] fresh;

            fresh = unknown_bits(outputs) & ~found[index];
            found[index] |= fresh;
            if (fresh != '0)
                $display("FAIL  %8.3f ns  %s, %s: {cal_valid, cal_code, cal_busy, cal, ready, mid_en, pre, en} %b",
                         $realtime, label, when, outputs);
        endtask

        always @(outputs) begin
            #(LOOK_DELAY);
            if (watching)
                look("output change");
        end

        // Stimulus
        initial begin
            label = $sformatf("pd %s in reset, %s at release, clock %s in reset, %s after",
                              mode_name(0, PD_RESET), mode_name(0, PD_RELEASE),
                              mode_name(1, CLOCK_RESET), mode_name(2, CLOCK_RELEASE));
            found[index] = '0;
            clk     = 1'bx;
            rst_n   = 1'bx;
            pd      = 1'bx;
            code    = 4'bx;
            cal_req = 1'bx;
            bg_en   = 1'bx;

            // Reset applied with the code, the oscillator and the calibration
            // inputs still unknown
            #(CLOCK_SET);
            case (CLOCK_RESET)
                0:       running = 1'b1;
                1:       clk = 1'b0;
                2:       clk = 1'b1;
                default: clk = 1'bx;
            endcase

            #(RESET_ON - CLOCK_SET);
            rst_n = 1'b0;
            pd    = (PD_RESET == 2) ? 1'bx : 1'(PD_RESET);
            #(LOOK_DELAY);
            watching = 1'b1;
            look("reset applied");

            #(CODE_KNOWN - RESET_ON - LOOK_DELAY);
            look("reset held, code unknown");
            code    = 4'd9;
            cal_req = 1'b0;
            bg_en   = 1'b1;
            osc_on  = 1'b1;

            // pd and clock set for the release
            #(PD_SET - CODE_KNOWN);
            look("reset held, code known");
            pd = 1'(PD_RELEASE);

            #(CLOCK_CHANGE - PD_SET);
            running = (CLOCK_RELEASE == 0);

            #(RESET_OFF - CLOCK_CHANGE);
            look("just before the release");
            rst_n = 1'b1;
            #(LOOK_DELAY);
            look("reset released");

            #(SEQUENCE_END - RESET_OFF - LOOK_DELAY);
            look("20 cycles after the release");

            // A reset pulse shorter than a clock cycle in the running sequence
            #(PULSE_ON - SEQUENCE_END);
            rst_n = 1'b0;
            #(LOOK_DELAY);
            look("second reset applied");
            #(PULSE_WIDTH - LOOK_DELAY);
            rst_n = 1'b1;
            #(LOOK_DELAY);
            look("second reset released");

            #(RUN_END - PULSE_ON - PULSE_WIDTH - LOOK_DELAY);
            look("end of the run");
            watching = 1'b0;
            if (cal_valid === 1'b1)
                completed[index] = 1'b1;
        end

    end

    // ------------------------------------------------------------------------
    // Sum
    // ------------------------------------------------------------------------

    initial begin
        int total;
        int calibrated;

        #(RUN_END + PERIOD);
        total = 0;
        foreach (found[index])
            total += $countones(found[index]);

        calibrated = 0;
        foreach (completed[index])
            calibrated += completed[index];

        $display("INFO  %0d cases, %0d output bits each, %0d ended with a calibrated code",
                 CASES, WIDTH, calibrated);
        $display("unknown_outputs = %0d", total);
        $finish;
    end

endmodule
