// ============================================================================
// cal_sweep_tb.sv   castor_cal at every corner table and code
// ============================================================================

`timescale 1ns/1ps

// ----------------------------------------------------------------------------
// Corner tables
// ----------------------------------------------------------------------------

// The model's parameter files, found under model/params on the include path
module cal_table_tt;
    `include "tt/castor_gmc_params.svh"
endmodule

module cal_table_ss_cold;
    `include "ss_cold/castor_gmc_params.svh"
endmodule

module cal_table_ss_hot;
    `include "ss_hot/castor_gmc_params.svh"
endmodule

module cal_table_ff_cold;
    `include "ff_cold/castor_gmc_params.svh"
endmodule

module cal_table_ff_hot;
    `include "ff_hot/castor_gmc_params.svh"
endmodule

// ----------------------------------------------------------------------------
// One castor_cal with its oscillator
// ----------------------------------------------------------------------------

// The oscillator runs at frequency[trial] while busy is high. It starts
// start_ns after busy rises or the trial changes, as the model's does, and
// stops at once when busy falls. TARGET 0 keeps the product's default.
module cal_lane #(
    parameter int TARGET = 0
) (
    input logic clk,
    input logic rst_n
);

    logic       start = 1'b0;
    logic       osc   = 1'b0;
    logic       busy;
    logic       finish;
    logic [3:0] trial;
    logic [3:0] best;
    logic       decide;
    int         total;
    int         divide;
    int         window;
    int         target;

    if (TARGET == 0) begin : built
        castor_cal unit (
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
    end else begin : built
        castor_cal #(
            .TARGET (TARGET)
        ) unit (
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
    end

    assign decide = built.unit.decide;
    assign total  = int'(built.unit.total);

    initial begin
        divide = built.unit.DIVIDE;
        window = built.unit.WINDOW_CYCLES;
        target = built.unit.TARGET;
    end

    // Oscillator
    real     frequency [16];
    real     start_ns = 60.0;
    realtime since    = 0.0;

    always @(busy or trial) begin
        disable oscillator.oscillation;
        osc   = 1'b0;
        since = $realtime;
    end

    always begin : oscillator
        begin : oscillation
            real     half_period;
            realtime next_edge;

            wait (busy === 1'b1);
            half_period = 0.5e9 / frequency[trial];
            next_edge   = since + start_ns;
            forever begin
                #(next_edge - $realtime);
                osc       = ~osc;
                next_edge = next_edge + half_period;
            end
        end
    end

    // Trials and their counts, read where the search decides
    int         trials = 0;
    logic [3:0] trial_code  [8];
    int         trial_count [8];

    always @(posedge clk) begin
        if (decide === 1'b1 && trials < 8) begin
            trial_code[trials]  = trial;
            trial_count[trials] = total;
            trials++;
        end
    end

    task automatic calibrate(output logic [3:0] picked);
        trials = 0;
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        wait (busy === 1'b0);
        picked = best;
    endtask

endmodule

// ----------------------------------------------------------------------------
// Testbench
// ----------------------------------------------------------------------------

module cal_sweep_tb;

    // ------------------------------------------------------------------------
    // Settings
    // ------------------------------------------------------------------------

    // Each sweep puts TARGET a quarter of a code step from the expected code,
    // towards code + 1 for an even code and code - 1 for an odd one, so that
    // both sides of the nearest choice are taken.
    localparam int  CORNERS      = 5;
    localparam real PERIOD       = 4.0;
    localparam real OFFSET_SHARE = 0.25;
    localparam real ALIAS_HZ     = 340.0e6;
    localparam int  ALIAS_CODE   = 11;
    localparam int  ALIAS_TARGET = 348;

    // Tie lanes: counts of exactly TARGET - 2 at TIE_CODE and TARGET + 2 at
    // TIE_CODE + 1, one with the higher code measured first, one after
    localparam int  TIE_LATE     = 7;
    localparam int  TIE_EARLY    = 6;

    // ------------------------------------------------------------------------
    // Clock, reset and tables
    // ------------------------------------------------------------------------

    // rst_n falls after time 0, so that the clears see an edge
    logic clk      = 1'b0;
    logic rst_n    = 1'b1;
    bit   released = 1'b0;

    always #(PERIOD / 2) clk = ~clk;

    initial begin
        #(1.0) rst_n = 1'b0;
        #(3 * PERIOD) rst_n = 1'b1;
        released = 1'b1;
    end

    cal_table_tt      table_tt      ();
    cal_table_ss_cold table_ss_cold ();
    cal_table_ss_hot  table_ss_hot  ();
    cal_table_ff_cold table_ff_cold ();
    cal_table_ff_hot  table_ff_hot  ();

    string corner_name [CORNERS] = '{"tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"};
    real   osc_table   [CORNERS][16];
    real   start_time  [CORNERS];

    initial begin
        for (int code = 0; code < 16; code++) begin
            osc_table[0][code] = table_tt.OSC_FREQ[code];
            osc_table[1][code] = table_ss_cold.OSC_FREQ[code];
            osc_table[2][code] = table_ss_hot.OSC_FREQ[code];
            osc_table[3][code] = table_ff_cold.OSC_FREQ[code];
            osc_table[4][code] = table_ff_hot.OSC_FREQ[code];
        end
        start_time[0] = table_tt.OSC_START_NS;
        start_time[1] = table_ss_cold.OSC_START_NS;
        start_time[2] = table_ss_hot.OSC_START_NS;
        start_time[3] = table_ff_cold.OSC_START_NS;
        start_time[4] = table_ff_hot.OSC_START_NS;
    end

    // ------------------------------------------------------------------------
    // Scoring
    // ------------------------------------------------------------------------

    int checks   = 0;
    int failures = 0;

    function automatic void check(input bit condition, input string reason);
        checks++;
        if (!condition) begin
            failures++;
            $display("FAIL  %12.3f ns  %s", $realtime, reason);
        end
    endfunction

    function automatic real magnitude(input real value);
        return (value < 0.0) ? -value : value;
    endfunction

    // ------------------------------------------------------------------------
    // Reference search
    // ------------------------------------------------------------------------

    // ideal[lane][code] is the count of a window without quantisation. The
    // reference keeps a bit where that count is at most TARGET, and the
    // nearest code takes ties to the lower one.
    localparam int LANES = CORNERS + 3;

    real        ideal      [LANES][16];
    int         seen       [LANES];
    logic [3:0] seen_code  [LANES][8];
    int         seen_count [LANES][8];

    function automatic int nearest_code(input int lane, input int target);
        int chosen = 0;
        for (int code = 1; code < 16; code++)
            if (magnitude(ideal[lane][code] - target) < magnitude(ideal[lane][chosen] - target))
                chosen = code;
        return chosen;
    endfunction

    // Trial codes in order, packed four bits each from the first, and their
    // number. A decision closer than one count to TARGET could go either
    // way, so margin returns the closest one.
    task automatic reference_trials(input int lane, input int target,
                                    output int number, output logic [19:0] codes,
                                    output real margin);
        logic [3:0] kept;
        logic [3:0] trial;

        kept   = 4'b0000;
        number = 0;
        codes  = '0;
        margin = 1.0e9;
        for (int position = 3; position >= 0; position--) begin
            trial = kept | (4'b0001 << position);
            codes[4 * number +: 4] = trial;
            number++;
            if (magnitude(ideal[lane][trial] - target) < margin)
                margin = magnitude(ideal[lane][trial] - target);
            if (ideal[lane][trial] <= target)
                kept = trial;
        end
        if (kept == 4'b0000) begin
            codes[4 * number +: 4] = 4'b0000;
            number++;
            if (magnitude(ideal[lane][0] - target) < margin)
                margin = magnitude(ideal[lane][0] - target);
        end
    endtask

    // ------------------------------------------------------------------------
    // Judging one calibration
    // ------------------------------------------------------------------------

    // Every count lies within one of the ideal count, the trials follow the
    // reference, and the code picked is the expected one
    task automatic judge(input string label, input int lane, input int target,
                         input int expected, input logic [3:0] picked);
        logic [19:0] codes;
        real         margin;
        int          number;
        bit          order_kept;

        reference_trials(lane, target, number, codes, margin);
        check(nearest_code(lane, target) == expected,
              $sformatf("%s: the case does not make code %0d the nearest", label, expected));
        check(margin > 1.0,
              $sformatf("%s: a trial lies %0.2f counts from TARGET, too close to judge",
                        label, margin));

        order_kept = seen[lane] == number;
        for (int index = 0; index < seen[lane]; index++) begin
            if (index < number && seen_code[lane][index] != codes[4 * index +: 4])
                order_kept = 1'b0;
            check(magnitude(seen_count[lane][index] - ideal[lane][seen_code[lane][index]]) <= 1.0,
                  $sformatf("%s: code %0d counted %0d, %0.2f expected", label,
                            seen_code[lane][index], seen_count[lane][index],
                            ideal[lane][seen_code[lane][index]]));
        end
        check(order_kept,
              $sformatf("%s: %0d trials, not the %0d of the reference search", label,
                        seen[lane], number));
        check(picked == expected,
              $sformatf("%s: code %0d picked, %0d is nearest", label, picked, expected));
    endtask

    // ------------------------------------------------------------------------
    // Sweep at each corner table
    // ------------------------------------------------------------------------

    // The table is scaled so that each code in turn is the expected answer
    int finished = 0;

    for (genvar corner = 0; corner < CORNERS; corner++) begin : sweep

        cal_lane lane (
            .clk   (clk),
            .rst_n (rst_n)
        );

        initial begin
            logic [3:0] picked;
            real        unit_count [16];
            real        scale;
            int         neighbour;
            real        wanted;

            #(1.0);
            lane.start_ns = start_time[corner];
            for (int code = 0; code < 16; code++)
                unit_count[code] = osc_table[corner][code] * lane.window * PERIOD * 1.0e-9
                                   / lane.divide;
            wait (released);

            for (int expected = 0; expected < 16; expected++) begin
                neighbour = (expected % 2 == 0) ? expected + 1 : expected - 1;
                wanted    = unit_count[expected]
                            + OFFSET_SHARE * (unit_count[neighbour] - unit_count[expected]);
                scale     = lane.target / wanted;
                for (int code = 0; code < 16; code++) begin
                    lane.frequency[code] = scale * osc_table[corner][code];
                    ideal[corner][code]  = scale * unit_count[code];
                end

                lane.calibrate(picked);
                seen[corner] = lane.trials;
                for (int index = 0; index < lane.trials; index++) begin
                    seen_code[corner][index]  = lane.trial_code[index];
                    seen_count[corner][index] = lane.trial_count[index];
                end
                judge($sformatf("%s table, code %0d", corner_name[corner], expected),
                      corner, lane.target, expected, picked);
            end

            $display("INFO  %-7s table: 16 codes swept, %0.1f MHz to %0.1f MHz unscaled",
                     corner_name[corner], osc_table[corner][0] * 1.0e-6,
                     osc_table[corner][15] * 1.0e-6);
            finished++;
        end

    end

    // ------------------------------------------------------------------------
    // Oscillator above the clock
    // ------------------------------------------------------------------------

    // The trial at ALIAS_CODE runs at 340 MHz, above the 250 MHz clock, and
    // its neighbours at 325 MHz and 355 MHz. Only the divided clock crosses,
    // so each count must still be right. The decision at ALIAS_CODE itself
    // may go either way, so the trials are not compared.
    cal_lane #(
        .TARGET (ALIAS_TARGET)
    ) alias_lane (
        .clk   (clk),
        .rst_n (rst_n)
    );

    initial begin
        logic [3:0] picked;
        int         alias_index;

        wait (released);
        for (int code = 0; code < 16; code++) begin
            alias_lane.frequency[code] = ALIAS_HZ * (12 + code) / (12 + ALIAS_CODE);
            ideal[CORNERS][code] = alias_lane.frequency[code] * alias_lane.window * PERIOD
                                   * 1.0e-9 / alias_lane.divide;
        end

        alias_lane.calibrate(picked);
        alias_index = -1;
        for (int index = 0; index < alias_lane.trials; index++) begin
            check(magnitude(alias_lane.trial_count[index]
                            - ideal[CORNERS][alias_lane.trial_code[index]]) <= 1.0,
                  $sformatf("340 MHz: code %0d counted %0d, %0.2f expected",
                            alias_lane.trial_code[index], alias_lane.trial_count[index],
                            ideal[CORNERS][alias_lane.trial_code[index]]));
            if (alias_lane.trial_code[index] == ALIAS_CODE)
                alias_index = index;
        end
        check(alias_index >= 0, "340 MHz: the code at 340 MHz was never measured");
        check(picked == ALIAS_CODE && nearest_code(CORNERS, ALIAS_TARGET) == ALIAS_CODE,
              $sformatf("340 MHz: code %0d picked, %0d expected", picked, ALIAS_CODE));
        if (alias_index >= 0)
            $display("INFO  340 MHz: %0d counted in the window, %0.2f expected",
                     alias_lane.trial_count[alias_index], ideal[CORNERS][ALIAS_CODE]);
        finished++;
    end

    // ------------------------------------------------------------------------
    // Ties
    // ------------------------------------------------------------------------

    // Frequencies that give whole counts, 4 apart, so that the two codes
    // around TARGET lie exactly 2 counts from it
    for (genvar tie = 0; tie < 2; tie++) begin : ties

        localparam int LOWER = (tie == 0) ? TIE_LATE : TIE_EARLY;

        cal_lane lane (
            .clk   (clk),
            .rst_n (rst_n)
        );

        initial begin
            logic [3:0] picked;

            wait (released);
            for (int code = 0; code < 16; code++) begin
                ideal[CORNERS + 1 + tie][code] = lane.target - 2 + 4 * (code - LOWER);
                lane.frequency[code] = ideal[CORNERS + 1 + tie][code] * lane.divide
                                       / (lane.window * PERIOD * 1.0e-9);
            end

            lane.calibrate(picked);
            seen[CORNERS + 1 + tie] = lane.trials;
            for (int index = 0; index < lane.trials; index++) begin
                seen_code[CORNERS + 1 + tie][index]  = lane.trial_code[index];
                seen_count[CORNERS + 1 + tie][index] = lane.trial_count[index];
            end
            judge($sformatf("tie between codes %0d and %0d", LOWER, LOWER + 1),
                  CORNERS + 1 + tie, lane.target, LOWER, picked);
            finished++;
        end

    end

    // ------------------------------------------------------------------------
    // End
    // ------------------------------------------------------------------------


    initial begin
        #(1.0);
        wait (finished == LANES);
        $display("INFO  %0d checks, %0d failures", checks, failures);
        $display("sweep_failures = %0d", failures);
        $finish;
    end

    // A hang ends without the figure line, so the runner fails
    initial begin
        #5.0e6;
        $fatal(1, "cal_sweep_tb timed out");
    end

endmodule
