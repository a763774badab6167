// ============================================================================
// seq_model_tb.sv   castor_seq driving the real-number filter model
// ============================================================================

`timescale 1ns/1ps

module seq_model_tb;

    // ------------------------------------------------------------------------
    // Settings
    // ------------------------------------------------------------------------

    // Edges from the pd fall, two of them in the synchroniser
    localparam int  RELEASE_EDGE   = 2 + 3;
    localparam int  READY_EDGE     = RELEASE_EDGE + 5;
    localparam real PERIOD         = 4.0;
    localparam real READY_LIMIT    = 60.0;
    localparam real INPUT_CM       = 0.6;
    localparam real INPUT_DIFF     = 0.1;
    localparam real BAND           = 0.01;
    localparam real GAIN_TOLERANCE = 0.25;
    localparam real MODEL_STEP     = 0.005;
    localparam int  MODEL_SEED     = 1;
    localparam real SAMPLE_OFFSET  = 0.002;
    localparam real SETTLED_SPAN   = 20.0;
    localparam real FINAL_START    = 60.0;
    localparam real FINAL_SPAN     = 200.0;
    localparam real SWEEP_HOLD     = FINAL_START + FINAL_SPAN + 10.0;
    localparam real PULSE_HOLD     = SETTLED_SPAN + 5.0;
    localparam real LOOK_DELAY     = 0.001;
    localparam int  READY_WAIT     = 3 * READY_EDGE;

    // ------------------------------------------------------------------------
    // Sequencer and model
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
    logic       cal_clk;
    logic       cal_busy;
    logic [3:0] cal_code;
    logic       cal_valid;

    real inp;
    real inn;
    real outp;
    real outn;
    real vcm;

    // Default parameters, so the bench sees the counts the product is built
    // with. No calibration run is asked for, so the wake-up uses code.
    castor_seq dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .pd        (pd),
        .code      (code),
        .osc       (cal_clk),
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

    castor_gmc_model #(
        .SEED    (MODEL_SEED),
        .STEP_NS (MODEL_STEP)
    ) model (
        .inp     (inp),
        .inn     (inn),
        .outp    (outp),
        .outn    (outn),
        .vcm     (vcm),
        .en      (en),
        .pre     (pre),
        .mid_en  (mid_en),
        .cal     (cal),
        .cal_clk (cal_clk)
    );

    initial clk = 1'b0;
    always #(PERIOD / 2) clk = ~clk;

    initial begin
        inp = INPUT_CM + INPUT_DIFF / 2.0;
        inn = INPUT_CM - INPUT_DIFF / 2.0;
    end

    // ------------------------------------------------------------------------
    // Scoring
    // ------------------------------------------------------------------------

    int checks   = 0;
    int failures = 0;

    function automatic void fail(input string reason);
        failures++;
        $display("FAIL  %9.3f ns  %s", $realtime, reason);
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
    // Output order
    // ------------------------------------------------------------------------

    // Each rule is judged 1 ps after a change, once the zero-delay updates
    // of the same time step have landed, so a delta-cycle ordering between
    // en and pre is not taken for a glitch.
    logic [7:0] outputs;
    bit         watching = 1'b0;

    assign outputs = {ready, mid_en, pre, en};

    always @(outputs or pd or cal or cal_busy) begin
        #(LOOK_DELAY);
        if (watching) begin
            if ($isunknown(outputs))
                fail($sformatf("unknown output {ready, mid_en, pre, en} %b", outputs));
            if (pre && en != 5'b0)
                fail($sformatf("en %b applied while pre is high", en));
            if (ready && (pre || !en[4]))
                fail($sformatf("ready high with pre %b and en %b", pre, en));
            if (pre && !mid_en)
                fail("pre high while mid_en is low");
            if (pd && outputs != 8'b0)
                fail($sformatf("outputs %b not all low while pd is high", outputs));
            if (cal !== 1'b0 || cal_busy !== 1'b0)
                fail($sformatf("cal %b and cal_busy %b with no run asked for", cal, cal_busy));
        end
    end

    // ------------------------------------------------------------------------
    // Output samples
    // ------------------------------------------------------------------------

    // Sampled 2 ps after each model step, so outp and outn are never read
    // halfway through an update
    real sample_time[$];
    real sample_diff[$];

    initial begin
        #(SAMPLE_OFFSET);
        forever begin
            sample_time.push_back($realtime);
            sample_diff.push_back(outp - outn);
            #(MODEL_STEP);
        end
    end

    function automatic real mean_between(input real start, input real stop);
        real sum   = 0.0;
        int  count = 0;

        foreach (sample_time[index]) begin
            if (sample_time[index] >= start && sample_time[index] < stop) begin
                sum += sample_diff[index];
                count++;
            end
        end
        return (count > 0) ? sum / count : 0.0;
    endfunction

    // ------------------------------------------------------------------------
    // Wake-up tracking
    // ------------------------------------------------------------------------

    // Clock edges are counted from the latest pd fall, so a pulse restarts
    // the count as it must restart the sequencer.
    realtime    fall_time    = 0.0;
    realtime    ready_time   = 0.0;
    int         edges        = 0;
    int         release_edge = 0;
    int         enable_edge  = 0;
    int         ready_edge   = 0;
    logic [4:0] release_en   = '0;

    always @(posedge clk)
        if (!pd)
            edges++;

    always @(negedge pd) begin
        fall_time    = $realtime;
        edges        = 0;
        release_edge = 0;
        enable_edge  = 0;
        ready_edge   = 0;
        release_en   = '0;
        sample_time.delete();
        sample_diff.delete();

        #(LOOK_DELAY);
        if (watching)
            check(mid_en && pre && en == 5'b0 && !ready,
                  $sformatf("mid_en and pre not raised at once by the pd fall (outputs %b)",
                            outputs));
    end

    always @(posedge pd) begin
        #(LOOK_DELAY);
        if (watching)
            check(outputs == 8'b0,
                  $sformatf("pd rise left outputs %b, not all low at once", outputs));
    end

    always @(negedge pre) begin
        if (!pd && rst_n && release_edge == 0) begin
            release_edge = edges;
            #(LOOK_DELAY) release_en = en;
        end
    end

    always @(posedge en[4])
        if (!pd && enable_edge == 0)
            enable_edge = edges;

    always @(posedge ready) begin
        if (!pd && ready_edge == 0) begin
            ready_edge = edges;
            ready_time = $realtime;
        end
    end

    // ------------------------------------------------------------------------
    // Judging one wake-up
    // ------------------------------------------------------------------------

    real     final_diff [16];
    bit      final_known[16];
    realtime worst_ready  = 0.0;
    realtime worst_settle = 0.0;
    string   worst_ready_label;
    string   worst_settle_label;

    task automatic judge(input string label, input logic [3:0] expected_code,
                         input bit calibrate);
        real     final_value;
        real     band;
        real     settled_mean;
        realtime settle_at;
        realtime ready_delay;
        realtime settle_delay;
        int      outside;

        check(release_edge == RELEASE_EDGE,
              $sformatf("%s: pre released at edge %0d after the pd fall, not %0d",
                        label, release_edge, RELEASE_EDGE));
        check(release_en == {1'b1, expected_code},
              $sformatf("%s: en %b at the precharge release, expected %b",
                        label, release_en, {1'b1, expected_code}));
        check(release_edge > 0 && enable_edge >= release_edge,
              $sformatf("%s: en[4] rose at edge %0d, pre fell at edge %0d",
                        label, enable_edge, release_edge));
        check(ready_edge == READY_EDGE,
              $sformatf("%s: ready rose at edge %0d after the pd fall, not %0d",
                        label, ready_edge, READY_EDGE));
        check(ready && en == {1'b1, expected_code} && !pre && mid_en,
              $sformatf("%s: outputs %b at the end of the hold", label, outputs));

        if (ready_edge == 0) begin
            fail($sformatf("%s: ready never rose, output not judged", label));
            return;
        end

        // Final value
        if (calibrate) begin
            final_value = mean_between(ready_time + FINAL_START,
                                       ready_time + FINAL_START + FINAL_SPAN);
            final_diff[expected_code]  = final_value;
            final_known[expected_code] = 1'b1;
            check(magnitude(final_value - INPUT_DIFF) <= GAIN_TOLERANCE * INPUT_DIFF,
                  $sformatf("%s: final output %0.3f mV for %0.1f mV in, gain far from 1",
                            label, final_value * 1.0e3, INPUT_DIFF * 1.0e3));
        end else if (!final_known[expected_code]) begin
            fail($sformatf("%s: no final value measured for code %0d", label, expected_code));
            return;
        end
        final_value = final_diff[expected_code];
        band        = BAND * magnitude(final_value);

        // Settling, up to the READY rise
        settle_at = fall_time;
        outside   = 0;
        foreach (sample_time[index]) begin
            if (sample_time[index] >= ready_time)
                break;
            if (magnitude(sample_diff[index] - final_value) > band) begin
                outside++;
                settle_at = (index + 1 < sample_time.size()) ? sample_time[index + 1]
                                                             : sample_time[index] + MODEL_STEP;
            end
        end

        ready_delay  = ready_time - fall_time;
        settle_delay = settle_at - fall_time;

        check(outside > 0,
              $sformatf("%s: output never outside 1%% of final, so settling not seen", label));
        check(settle_at < ready_time,
              $sformatf("%s: ready at %0.3f ns before the output is within 1%% of final",
                        label, ready_delay));
        check(ready_delay < READY_LIMIT,
              $sformatf("%s: ready %0.3f ns after the pd fall (limit %0.1f ns)",
                        label, ready_delay, READY_LIMIT));

        settled_mean = mean_between(ready_time, ready_time + SETTLED_SPAN);
        check(magnitude(settled_mean - final_value) <= band,
              $sformatf("%s: output mean %0.3f mV after ready, final %0.3f mV",
                        label, settled_mean * 1.0e3, final_value * 1.0e3));

        if (ready_delay > worst_ready) begin
            worst_ready       = ready_delay;
            worst_ready_label = label;
        end
        if (settle_delay > worst_settle) begin
            worst_settle       = settle_delay;
            worst_settle_label = label;
        end

        $display("INFO  %-44s settled %6.3f ns, ready %6.3f ns, final %7.3f mV",
                 label, settle_delay, ready_delay, final_value * 1.0e3);
    endtask

    // ------------------------------------------------------------------------
    // One power-down and wake-up
    // ------------------------------------------------------------------------

    // pd falls fall_phase after a rising edge. With a pulse, pd rises again
    // pulse_offset after edge pulse_edge of the wake-up, the code changes to
    // next_code while pd is high, and pd falls pulse_width later. The wake-up
    // after the last fall is the one judged.
    task automatic run(input string    label,
                       input logic [3:0] first_code,
                       input real      fall_phase,
                       input int       pulse_edge,
                       input real      pulse_offset,
                       input real      pulse_width,
                       input logic [3:0] next_code,
                       input realtime  hold,
                       input bit       calibrate);
        int waited;

        pd   = 1'b1;
        code = first_code;
        repeat (3) @(posedge clk);
        #(fall_phase) pd = 1'b0;

        if (pulse_width > 0.0) begin
            repeat (pulse_edge) @(posedge clk);
            #(pulse_offset);
            pd   = 1'b1;
            code = next_code;
            #(pulse_width) pd = 1'b0;
        end

        // Lets the pd fall monitor clear the trackers first
        #(LOOK_DELAY);

        waited = 0;
        while (ready_edge == 0 && waited < READY_WAIT) begin
            @(posedge clk);
            #(LOOK_DELAY);
            waited++;
        end

        #(hold);
        judge(label, (pulse_width > 0.0) ? next_code : first_code, calibrate);
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    real phases[8] = '{0.01, 0.05, 0.5, 1.0, 2.0, 3.0, 3.95, 3.99};

    initial begin
        rst_n = 1'b0;
        pd    = 1'b1;
        code  = 4'd0;
        foreach (final_known[index])
            final_known[index] = 1'b0;

        #(2.5 * PERIOD) rst_n = 1'b1;
        #(PERIOD) watching = 1'b1;

        // Every code, with pd released at a rotating clock phase
        for (int sweep_code = 0; sweep_code < 16; sweep_code++) begin
            run($sformatf("code %0d, pd fall %0.2f ns after an edge",
                          sweep_code, phases[sweep_code % 8]),
                4'(sweep_code), phases[sweep_code % 8], 0, 0.0, 0.0, 4'(sweep_code),
                SWEEP_HOLD, 1'b1);
        end

        // pd pulses in the synchroniser and the precharge
        run("1 ns pulse in the synchroniser",      4'd0,  1.0,  1, 1.5,  1.0, 4'd0,  PULSE_HOLD, 1'b0);
        run("1 ns pulse in the precharge",         4'd3,  0.5,  3, 1.5,  1.0, 4'd3,  PULSE_HOLD, 1'b0);
        run("9 ns pulse from the precharge",       4'd15, 2.0,  4, 2.0,  9.0, 4'd7,  PULSE_HOLD, 1'b0);
        run("1 ns pulse across the release edge",  4'd6,  1.0,  4, 3.5,  1.0, 4'd6,  PULSE_HOLD, 1'b0);

        // pd pulses in the settle count
        run("1 ns pulse in the settle count",      4'd0,  0.05, 6, 1.5,  1.0, 4'd0,  PULSE_HOLD, 1'b0);
        run("6 ns pulse in the settle count",      4'd9,  3.0,  7, 0.5,  6.0, 4'd9,  PULSE_HOLD, 1'b0);
        run("0.9 ns pulse before the ready edge",  4'd0,  1.0,  9, 3.0,  0.9, 4'd0,  PULSE_HOLD, 1'b0);

        // pd pulses while ready is high
        run("1 ns pulse with ready high",          4'd12, 1.0, 14, 1.5,  1.0, 4'd12, PULSE_HOLD, 1'b0);
        run("0.1 ns pulse with ready high",        4'd6,  2.0, 20, 2.0,  0.1, 4'd6,  PULSE_HOLD, 1'b0);
        run("1 ns pulse across an edge, ready high", 4'd0, 3.95, 15, 3.5, 1.0, 4'd0,  PULSE_HOLD, 1'b0);
        run("20 ns pulse with ready high",         4'd15, 0.5, 12, 1.0, 20.0, 4'd1,  PULSE_HOLD, 1'b0);

        watching = 1'b0;

        $display("INFO  worst ready %0.3f ns after the pd fall (%s)",
                 worst_ready, worst_ready_label);
        $display("INFO  worst settling to 1%% %0.3f ns after the pd fall (%s)",
                 worst_settle, worst_settle_label);
        $display("INFO  %0d checks, %0d failures", checks, failures);
        $display("failures = %0d", failures);
        $finish;
    end

    // A hang ends without the figure line, so the runner fails
    initial begin
        #20000;
        $fatal(1, "seq_model_tb timed out");
    end

endmodule
