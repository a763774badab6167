// ============================================================================
// cal_model_tb.sv   castor_seq calibration runs on the filter model
// ============================================================================

`timescale 1ns/1ps

module cal_model_tb;

    // ------------------------------------------------------------------------
    // Settings
    // ------------------------------------------------------------------------

    // Unit 0 has the product's counts and runs one whole calibration. Unit 1
    // has short counts for the aborts, the refusal and the interval. Its
    // TARGET lies under every count, so each of its runs takes five trials.
    localparam int  UNITS          = 2;
    localparam real PERIOD         = 4.0;
    localparam int  RELEASE_EDGE   = 2 + 3;
    localparam int  READY_EDGE     = RELEASE_EDGE + 5;
    localparam real READY_LIMIT    = 60.0;
    localparam int  RUN_PRECHARGE  = 3 + 2;
    localparam int  RUN_RESTORE    = 3;
    localparam real MODEL_STEP     = 0.02;
    localparam real LOOK_DELAY     = 0.001;
    localparam real AMPLITUDE_SHARE = 0.02;
    localparam int  SHORT_DIVIDE   = 8;
    localparam int  SHORT_WINDOW   = 64;
    localparam int  SHORT_SETTLE   = 20;
    localparam int  SHORT_TARGET   = 1;
    localparam int  SHORT_INTERVAL = 600;
    localparam int  WAIT_LIMIT     = 20000;

    logic [3:0] input_code [UNITS] = '{4'd3, 4'd9};

    // ------------------------------------------------------------------------
    // Clock and reset
    // ------------------------------------------------------------------------

    // rst_n falls after time 0, so that the clears see an edge
    logic clk   = 1'b0;
    logic rst_n = 1'b1;
    int   cycle = 0;

    always #(PERIOD / 2) clk = ~clk;

    always @(posedge clk)
        cycle++;

    // ------------------------------------------------------------------------
    // Scoring
    // ------------------------------------------------------------------------

    int checks   = 0;
    int failures = 0;

    function automatic void fail(input string reason);
        failures++;
        $display("FAIL  %11.3f ns  %s", $realtime, reason);
    endfunction

    function automatic void check(input bit condition, input string reason);
        checks++;
        if (!condition)
            fail(reason);
    endfunction

    function automatic real magnitude(input real value);
        return (value < 0.0) ? -value : value;
    endfunction

    // ------------------------------------------------------------------------
    // Filter model
    // ------------------------------------------------------------------------

    // The model serves one sequencer at a time, the other stays in
    // power-down with no run, so one model's steps are paid for
    int         serving = 0;
    real        inp     = 0.6;
    real        inn     = 0.6;
    real        outp;
    real        outn;
    real        vcm;
    logic [4:0] model_en;
    logic       model_pre;
    logic       model_mid_en;
    logic       model_cal;
    logic       model_clk;

    castor_gmc_model #(
        .NOISE_ON  (1'b0),
        .OFFSET_ON (1'b0),
        .STEP_NS   (MODEL_STEP)
    ) model (
        .inp     (inp),
        .inn     (inn),
        .outp    (outp),
        .outn    (outn),
        .vcm     (vcm),
        .en      (model_en),
        .pre     (model_pre),
        .mid_en  (model_mid_en),
        .cal     (model_cal),
        .cal_clk (model_clk)
    );

    assign model_en     = (serving == 1) ? units[1].en     : units[0].en;
    assign model_pre    = (serving == 1) ? units[1].pre    : units[0].pre;
    assign model_mid_en = (serving == 1) ? units[1].mid_en : units[0].mid_en;
    assign model_cal    = (serving == 1) ? units[1].cal    : units[0].cal;

    // Largest differential output once the oscillation has started
    real peak = 0.0;

    always @(outp) begin
        if (model.calibrating === 1'b1 && $realtime - model.osc_since > model.OSC_START_NS
            && magnitude(outp - outn) > peak)
            peak = magnitude(outp - outn);
    end

    // ------------------------------------------------------------------------
    // Sequencers
    // ------------------------------------------------------------------------

    for (genvar unit = 0; unit < UNITS; unit++) begin : units

        logic       pd      = 1'b1;
        logic       cal_req = 1'b0;
        logic       bg_en   = 1'b0;
        logic [3:0] code;
        logic       osc;
        logic [4:0] en;
        logic       pre;
        logic       mid_en;
        logic       ready;
        logic       cal;
        logic       cal_busy;
        logic [3:0] cal_code;
        logic       cal_valid;
        logic       decide;
        logic [3:0] trial;
        int         total;
        logic       commit;
        int         divide;
        int         window;
        int         settle;
        int         target;

        assign code = input_code[unit];
        assign osc  = (serving == unit) ? model_clk : 1'b0;

        if (unit == 0) begin : built
            castor_seq dut (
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
        end else begin : built
            castor_seq #(
                .CAL_DIVIDE         (SHORT_DIVIDE),
                .CAL_WINDOW_CYCLES  (SHORT_WINDOW),
                .CAL_SETTLE_CYCLES  (SHORT_SETTLE),
                .CAL_TARGET         (SHORT_TARGET),
                .BG_INTERVAL_CYCLES (SHORT_INTERVAL)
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
        end

        // Search state, read inside the sequencer
        assign decide = built.dut.calibration.decide;
        assign trial  = built.dut.calibration.trial;
        assign total  = int'(built.dut.calibration.total);
        assign commit = built.dut.commit;

        initial begin
            divide = built.dut.CAL_DIVIDE;
            window = built.dut.CAL_WINDOW_CYCLES;
            settle = built.dut.CAL_SETTLE_CYCLES;
            target = built.dut.CAL_TARGET;
        end

        // --------------------------------------------------------------------
        // Output rules
        // --------------------------------------------------------------------

        // Judged 1 ps after a change, once the zero-delay updates of the
        // time step have landed
        logic [14:0] outputs;
        bit          watching = 1'b0;

        assign outputs = {cal_valid, cal_code, cal_busy, cal, ready, mid_en, pre, en};

        always @(outputs or pd) begin
            #(LOOK_DELAY);
            if (watching) begin
                if ($isunknown(outputs))
                    fail($sformatf("unit %0d: unknown output %b", unit, outputs));
                if (pre && en != 5'b0)
                    fail($sformatf("unit %0d: en %b while pre is high", unit, en));
                if (pre && !mid_en)
                    fail($sformatf("unit %0d: pre high while mid_en is low", unit));
                if (cal && !(mid_en && en[4] && !pre))
                    fail($sformatf("unit %0d: cal high in a filter not running (mid_en %b, pre %b, en %b)",
                                   unit, mid_en, pre, en));
                if (ready && (pd || pre || !en[4] || cal))
                    fail($sformatf("unit %0d: ready with pd %b, pre %b, en %b, cal %b",
                                   unit, pd, pre, en, cal));
                if (!pd && (cal || (cal_busy && !commit)))
                    fail($sformatf("unit %0d: cal %b, cal_busy %b while pd is low", unit, cal, cal_busy));
                if (pd && !cal_busy && {ready, mid_en, pre, en, cal} != 9'b0)
                    fail($sformatf("unit %0d: outputs %b in power-down with no run", unit, outputs));
            end
        end

        // --------------------------------------------------------------------
        // Run record
        // --------------------------------------------------------------------

        // Trials are counted from the rise of cal and each change of code,
        // and their counts read where the search decides
        int         runs        = 0;
        int         run_start   = 0;
        int         commits     = 0;
        int         trials      = 0;
        int         trial_cycle [8];
        int         decisions   = 0;
        logic [3:0] trial_code  [8];
        int         trial_count [8];
        int         precharge_end = 0;
        int         cal_end       = 0;
        int         run_end       = 0;

        always @(posedge cal_busy) begin
            if (pd) begin
                runs++;
                run_start = cycle;
                trials    = 0;
                decisions = 0;
            end
        end

        always @(posedge clk) begin
            if (commit === 1'b1)
                commits++;
            if (decide === 1'b1 && decisions < 8) begin
                trial_code[decisions]  = trial;
                trial_count[decisions] = total;
                decisions++;
            end
        end

        logic       cal_seen  = 1'b0;
        logic [3:0] code_seen = 4'b0000;

        always @(posedge clk) begin
            #(LOOK_DELAY);
            if (cal === 1'b1 && (cal_seen !== 1'b1 || en[3:0] != code_seen) && trials < 8) begin
                trial_cycle[trials] = cycle;
                trials++;
            end
            cal_seen  = cal;
            code_seen = en[3:0];
        end

        // pre falls at the end of the precharge, as cal rises, and again at
        // the end of the run
        always @(negedge pre) begin
            #(LOOK_DELAY);
            if (pd && cal)
                precharge_end = cycle;
        end

        always @(negedge cal) if (pd) cal_end = cycle;
        always @(negedge mid_en) if (pd) run_end = cycle;

        // The measured trial with the count nearest TARGET, ties to the
        // lower code
        function automatic int nearest_measured();
            int chosen = 0;
            for (int index = 1; index < decisions; index++) begin
                if (magnitude(trial_count[index] - target)
                        < magnitude(trial_count[chosen] - target)
                    || (magnitude(trial_count[index] - target)
                        == magnitude(trial_count[chosen] - target)
                        && trial_code[index] < trial_code[chosen]))
                    chosen = index;
            end
            return (decisions > 0) ? int'(trial_code[chosen]) : -1;
        endfunction

        // --------------------------------------------------------------------
        // Wake-up tracking
        // --------------------------------------------------------------------

        realtime    fall_time    = 0.0;
        realtime    ready_time   = 0.0;
        int         edges        = 0;
        int         release_edge = 0;
        int         ready_edge   = 0;
        logic [4:0] release_en   = '0;

        always @(posedge clk)
            if (!pd)
                edges++;

        always @(negedge pd) begin
            fall_time    = $realtime;
            edges        = 0;
            release_edge = 0;
            ready_edge   = 0;
            release_en   = '0;
        end

        always @(negedge pre) begin
            if (!pd && release_edge == 0) begin
                release_edge = edges;
                #(LOOK_DELAY) release_en = en;
            end
        end

        always @(posedge ready) begin
            if (!pd && ready_edge == 0) begin
                ready_edge = edges;
                ready_time = $realtime;
            end
        end

        // pd falls now. Every output must be as at a fall from power-down at
        // once, and the wake-up must end with READY and the code expected.
        task automatic fall(input string label, input logic [3:0] expected);
            pd = 1'b0;
            #(LOOK_DELAY);
            check(mid_en && pre && en == 5'b0 && !ready && !cal && !cal_busy,
                  $sformatf("%s: outputs %b just after the pd fall", label, outputs));
            if (serving == unit)
                check(model_clk === 1'b0,
                      $sformatf("%s: the model's cal_clk still %b after the pd fall",
                                label, model_clk));

            for (int waited = 0; waited < 3 * READY_EDGE && !ready; waited++)
                @(posedge clk);
            #(LOOK_DELAY);

            check(release_edge == RELEASE_EDGE,
                  $sformatf("%s: pre released at edge %0d after the pd fall, not %0d",
                            label, release_edge, RELEASE_EDGE));
            check(release_en == {1'b1, expected},
                  $sformatf("%s: en %b at the precharge release, expected %b",
                            label, release_en, {1'b1, expected}));
            check(ready_edge == READY_EDGE,
                  $sformatf("%s: ready rose at edge %0d after the pd fall, not %0d",
                            label, ready_edge, READY_EDGE));
            check(ready && ready_time - fall_time < READY_LIMIT,
                  $sformatf("%s: ready %0.3f ns after the pd fall (limit %0.1f ns)",
                            label, ready_time - fall_time, READY_LIMIT));
            check(ready && en == {1'b1, expected},
                  $sformatf("%s: outputs %b after the wake-up", label, outputs));
            if (ready)
                $display("INFO  %-44s ready %6.3f ns after the pd fall, en %b",
                         label, ready_time - fall_time, en);
        endtask

        // pd rises now, and every output drops at once
        task automatic rise(input string label);
            pd = 1'b1;
            #(LOOK_DELAY);
            check({ready, mid_en, pre, en, cal, cal_busy} == 10'b0,
                  $sformatf("%s: outputs %b just after the pd rise", label, outputs));
        endtask

        task automatic wait_edges(input int count);
            repeat (count) @(posedge clk);
        endtask

    end

    // ------------------------------------------------------------------------
    // Whole run at the product's counts
    // ------------------------------------------------------------------------

    // The expected code is the nearest by the model's table. Where two codes
    // lie within the count resolution of each other, either is accepted.
    function automatic real ideal_count(input int code, input int divide, input int window);
        return model.OSC_FREQ[code] * window * PERIOD * 1.0e-9 / divide;
    endfunction

    task automatic whole_run();
        int  expected;
        int  second;
        real distance;
        int  waited;

        serving = 0;
        peak    = 0.0;

        // No run without a request
        units[0].wait_edges(20);
        check(units[0].runs == 0 && !units[0].cal_busy, "unit 0: a run with no request");

        @(negedge clk) units[0].cal_req = 1'b1;
        @(posedge clk);
        #(LOOK_DELAY);
        check(units[0].cal_busy && units[0].mid_en && units[0].pre,
              "unit 0: the run did not start at the edge that saw the request");
        @(negedge clk) units[0].cal_req = 1'b0;

        waited = 0;
        while (units[0].cal_busy && waited < WAIT_LIMIT) begin
            units[0].wait_edges(100);
            waited++;
        end
        #(LOOK_DELAY);
        check(!units[0].cal_busy, "unit 0: the run never ended");

        check(units[0].precharge_end - units[0].run_start == RUN_PRECHARGE,
              $sformatf("unit 0: precharge of %0d cycles, not %0d",
                        units[0].precharge_end - units[0].run_start, RUN_PRECHARGE));
        check(units[0].trials == units[0].decisions
              && (units[0].trials == 4 || units[0].trials == 5),
              $sformatf("unit 0: %0d trials started and %0d decided",
                        units[0].trials, units[0].decisions));
        check(units[0].trial_cycle[0] == units[0].precharge_end,
              "unit 0: cal did not rise with the precharge release");
        check(units[0].run_end - units[0].cal_end == RUN_RESTORE,
              $sformatf("unit 0: restore of %0d cycles, not %0d",
                        units[0].run_end - units[0].cal_end, RUN_RESTORE));

        for (int index = 0; index < units[0].decisions; index++) begin
            distance = units[0].trial_count[index]
                       - ideal_count(units[0].trial_code[index], units[0].divide,
                                     units[0].window);
            check(magnitude(distance) <= 1.0,
                  $sformatf("unit 0: code %0d counted %0d, %0.2f expected",
                            units[0].trial_code[index], units[0].trial_count[index],
                            ideal_count(units[0].trial_code[index], units[0].divide,
                                        units[0].window)));
            $display("INFO  unit 0 trial %0d: code %0d, count %0d", index,
                     units[0].trial_code[index], units[0].trial_count[index]);
        end

        expected = 0;
        second   = -1;
        for (int code = 1; code < 16; code++) begin
            distance = magnitude(ideal_count(code, units[0].divide, units[0].window)
                                 - units[0].target);
            if (distance < magnitude(ideal_count(expected, units[0].divide, units[0].window)
                                     - units[0].target)) begin
                second   = expected;
                expected = code;
            end else if (second < 0 || distance < magnitude(ideal_count(second, units[0].divide,
                                                                        units[0].window)
                                                            - units[0].target)) begin
                second = code;
            end
        end
        if (magnitude(ideal_count(second, units[0].divide, units[0].window) - units[0].target)
            - magnitude(ideal_count(expected, units[0].divide, units[0].window) - units[0].target)
            > 2.0)
            second = expected;

        check(units[0].cal_valid
              && (units[0].cal_code == expected || units[0].cal_code == second),
              $sformatf("unit 0: cal_code %0d (valid %b), %0d is nearest by the model's table",
                        units[0].cal_code, units[0].cal_valid, expected));
        check(units[0].cal_code == units[0].nearest_measured(),
              $sformatf("unit 0: cal_code %0d, not the measured trial nearest TARGET (%0d)",
                        units[0].cal_code, units[0].nearest_measured()));
        check(units[0].commits == 1, "unit 0: not one commit in the run");
        check(magnitude(peak - model.OSC_AMP) <= AMPLITUDE_SHARE * model.OSC_AMP,
              $sformatf("model: output amplitude %0.4f V in calibration, %0.4f V expected",
                        peak, model.OSC_AMP));
        $display("INFO  unit 0: code %0d after a whole run, model amplitude %0.4f V",
                 units[0].cal_code, peak);

        // A burst wakes with the calibrated code rather than code
        units[0].wait_edges(10);
        #(0.7) units[0].fall("wake-up after the whole run", units[0].cal_code);
        units[0].wait_edges(10);
        @(negedge clk) units[0].rise("end of the burst after the whole run");
    endtask

    // ------------------------------------------------------------------------
    // Short runs: refusal, interval and aborts
    // ------------------------------------------------------------------------

    // Waits for the next run of unit 1, which must come within the interval
    task automatic next_run(input string label);
        int earlier;
        int waited;

        earlier = units[1].runs;
        waited = 0;
        while (units[1].runs == earlier && waited < 2 * SHORT_INTERVAL) begin
            @(posedge clk);
            waited++;
        end
        #(LOOK_DELAY);
        check(units[1].runs > earlier, $sformatf("%s: no background run started", label));
    endtask

    // Waits for the start of trial number (from 1) of the present run
    task automatic wait_trial(input int number);
        int waited = 0;

        while (units[1].trials < number && waited < 4 * SHORT_INTERVAL) begin
            @(posedge clk);
            waited++;
        end
    endtask

    real fall_phase [4] = '{0.3, 1.1, 2.2, 3.6};

    task automatic abort(input string label, input int number, input bit counting,
                         input bit restoring, input int phase);
        logic [3:0] last_code;
        logic       last_valid;
        int         commits;

        next_run(label);
        commits = units[1].commits;

        if (restoring) begin
            @(negedge units[1].cal);
            units[1].wait_edges(RUN_RESTORE - 1);
        end else if (number == 0) begin
            units[1].wait_edges(2);
        end else begin
            wait_trial(number);
            units[1].wait_edges(counting ? units[1].settle + units[1].window / 2
                                         : units[1].settle / 2);
        end

        last_code  = units[1].cal_code;
        last_valid = units[1].cal_valid;
        check(units[1].cal_busy, $sformatf("%s: the run ended before the pd fall", label));

        #(fall_phase[phase % 4]);
        units[1].fall(label, last_valid ? last_code : units[1].code);
        check(units[1].commits == commits && units[1].cal_valid == last_valid
              && units[1].cal_code == last_code,
              $sformatf("%s: the aborted run changed the result to %0d (valid %b)",
                        label, units[1].cal_code, units[1].cal_valid));

        units[1].wait_edges(10);
        @(negedge clk) units[1].rise({label, ", burst end"});
    endtask

    task automatic short_runs();
        int first;
        int second;
        int third;
        int number;

        serving = 1;

        // A background run cut at the end of its restore, before any code
        // was committed, leaves the wake-up on code
        units[1].bg_en = 1'b1;
        abort("abort in the restore, no code yet", 0, 1'b0, 1'b1, 0);
        check(!units[1].cal_valid, "unit 1: a code was committed by an aborted run");

        // A request in a burst is refused, and not held over
        units[1].wait_edges(5);
        #(1.3) units[1].pd = 1'b0;
        for (int waited = 0; waited < 3 * READY_EDGE && !units[1].ready; waited++)
            @(posedge clk);
        @(negedge clk) units[1].cal_req = 1'b1;
        units[1].wait_edges(30);
        #(LOOK_DELAY);
        check(units[1].ready && !units[1].cal && !units[1].cal_busy
              && units[1].en == {1'b1, units[1].code},
              $sformatf("request in a burst: outputs %b", units[1].outputs));
        units[1].bg_en = 1'b0;
        @(negedge clk) units[1].rise("end of the burst with the request held");
        number = units[1].runs;
        units[1].wait_edges(40);
        check(units[1].runs == number && !units[1].cal_busy,
              "request in a burst: a run started after the burst");

        // A new request edge starts a run, which commits its code
        @(negedge clk) units[1].cal_req = 1'b0;
        @(negedge clk) units[1].cal_req = 1'b1;
        @(posedge clk);
        #(LOOK_DELAY);
        check(units[1].cal_busy, "request in power-down: no run at the next edge");
        first = units[1].run_start;
        units[1].bg_en = 1'b1;
        @(negedge units[1].cal_busy);
        #(LOOK_DELAY);
        check(units[1].cal_valid && units[1].commits == 1
              && units[1].cal_code == units[1].nearest_measured(),
              $sformatf("request in power-down: cal_code %0d (valid %b), measured nearest %0d",
                        units[1].cal_code, units[1].cal_valid, units[1].nearest_measured()));
        check(units[1].decisions == 5 && units[1].trial_code[4] == 4'b0000,
              $sformatf("request in power-down: %0d trials, the fifth not of code 0",
                        units[1].decisions));

        // Background runs follow one interval apart, counted from each start
        next_run("first background run");
        second = units[1].run_start;
        next_run("second background run");
        third = units[1].run_start;
        check(second - first == SHORT_INTERVAL && third - second == SHORT_INTERVAL,
              $sformatf("background runs %0d and %0d cycles apart, not %0d",
                        second - first, third - second, SHORT_INTERVAL));

        // A pd fall in each phase of a background run
        abort("abort in the precharge", 0, 1'b0, 1'b0, 1);
        for (int trial = 1; trial <= 5; trial++) begin
            abort($sformatf("abort in the settle of trial %0d", trial), trial, 1'b0, 1'b0, trial);
            abort($sformatf("abort in the count of trial %0d", trial), trial, 1'b1, 1'b0, trial + 2);
        end
        abort("abort in the restore", 0, 1'b0, 1'b1, 3);
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    initial begin
        #(1.0) rst_n = 1'b0;
        #(3 * PERIOD) rst_n = 1'b1;
        units[0].watching = 1'b1;
        units[1].watching = 1'b1;

        whole_run();
        short_runs();

        units[0].watching = 1'b0;
        units[1].watching = 1'b0;
        $display("INFO  %0d checks, %0d failures", checks, failures);
        $display("run_failures = %0d", failures);
        $finish;
    end

    // A hang ends without the figure line, so the runner fails
    initial begin
        #200000;
        $fatal(1, "cal_model_tb timed out");
    end

endmodule
