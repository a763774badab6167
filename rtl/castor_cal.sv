// ============================================================================
// castor_cal.sv   Cutoff calibration by the filter's own oscillation
// ============================================================================

`timescale 1ns/1ps

// TARGET is 131 counts, a 128 MHz oscillation, at the centre of the ratio of
// the oscillation to the cutoff over the corners (0.824 to 0.887 near
// 150 MHz, design notes, calibration method), so that one count serves
// every corner and temperature.
module castor_cal #(
    parameter int DIVIDE        = 8,
    parameter int WINDOW_CYCLES = 2048,
    parameter int SETTLE_CYCLES = 64,
    parameter int TARGET        = 131
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       clear_n,
    input  logic       osc,
    input  logic       start,
    output logic       busy,
    output logic       finish,
    output logic [3:0] trial,
    output logic [3:0] best
);

    // ------------------------------------------------------------------------
    // Counter sizing
    // ------------------------------------------------------------------------

    localparam int DIVIDE_WIDTH = (DIVIDE > 2) ? $clog2(DIVIDE) : 1;
    localparam int LONGEST      = (WINDOW_CYCLES > SETTLE_CYCLES) ? WINDOW_CYCLES
                                                                  : SETTLE_CYCLES;
    localparam int CYCLE_WIDTH  = (LONGEST > 1) ? $clog2(LONGEST) : 1;

    // A rising edge needs a low sample before it, so a window holds at most
    // half as many edges as cycles
    localparam int EDGE_WIDTH   = $clog2(WINDOW_CYCLES / 2 + 2);

    localparam logic [CYCLE_WIDTH-1:0] SETTLE_LAST  = CYCLE_WIDTH'(SETTLE_CYCLES - 1);
    localparam logic [CYCLE_WIDTH-1:0] WINDOW_LAST  = CYCLE_WIDTH'(WINDOW_CYCLES - 1);
    localparam logic [EDGE_WIDTH-1:0]  TARGET_COUNT = EDGE_WIDTH'(TARGET);

    if (DIVIDE < 2 || (DIVIDE & (DIVIDE - 1)) != 0) begin : bad_divide
        $error("castor_cal: DIVIDE must be a power of two, at least 2");
    end
    if (WINDOW_CYCLES < 2 || SETTLE_CYCLES < 1) begin : bad_counts
        $error("castor_cal: WINDOW_CYCLES must be at least 2 and SETTLE_CYCLES at least 1");
    end
    if (TARGET < 1 || TARGET > WINDOW_CYCLES / 2) begin : bad_target
        $error("castor_cal: TARGET must lie between 1 and WINDOW_CYCLES / 2");
    end

    // ------------------------------------------------------------------------
    // Divider, oscillator domain
    // ------------------------------------------------------------------------

    // Cleared with the measurement. The clear is released only while cal is
    // low, when the oscillator is stopped.
    logic [DIVIDE_WIDTH-1:0] divider;

    always_ff @(posedge osc or negedge clear_n) begin
        if (!clear_n)
            divider <= '0;
        else
            divider <= divider + 1'b1;
    end

    // ------------------------------------------------------------------------
    // Synchroniser and edge detection
    // ------------------------------------------------------------------------

    // divided_sync[0] is the only flop that samples the oscillator domain
    logic [1:0] divided_sync;
    logic       divided_seen;
    logic       rising;

    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n) begin
            divided_sync <= 2'b00;
            divided_seen <= 1'b0;
        end else begin
            divided_sync <= {divided_sync[0], divider[DIVIDE_WIDTH-1]};
            divided_seen <= divided_sync[1];
        end
    end

    assign rising = divided_sync[1] & ~divided_seen;

    // ------------------------------------------------------------------------
    // Count of the window just ending
    // ------------------------------------------------------------------------

    typedef enum logic [1:0] {
        IDLE   = 2'd0,
        SETTLE = 2'd1,
        COUNT  = 2'd2
    } phase_t;

    phase_t                 phase;
    logic [CYCLE_WIDTH-1:0] cycles;
    logic [EDGE_WIDTH-1:0]  edges;
    logic [EDGE_WIDTH-1:0]  total;
    logic [EDGE_WIDTH-1:0]  distance;
    logic [EDGE_WIDTH-1:0]  nearest;
    logic                   decide;
    logic                   closer;
    logic                   keep;

    assign decide   = phase == COUNT && cycles == WINDOW_LAST;
    assign total    = edges + EDGE_WIDTH'(rising);
    assign distance = (total > TARGET_COUNT) ? total - TARGET_COUNT : TARGET_COUNT - total;
    assign keep     = total <= TARGET_COUNT;

    // Ties go to the lower code
    assign closer = distance < nearest || (distance == nearest && trial < best);

    // ------------------------------------------------------------------------
    // Successive approximation
    // ------------------------------------------------------------------------

    // The search ends on the highest code c whose count is at most TARGET.
    // The rejected trial of c's lowest clear bit is c + 1, and c itself is
    // the last kept trial, so both are measured. Where no bit is kept, c = 0
    // gets a fifth trial of its own (bit_mask clear).
    logic [3:0] bit_mask;
    logic [3:0] kept;
    logic [3:0] kept_next;

    assign kept_next = kept | (keep ? bit_mask : 4'b0000);
    assign finish    = decide && (bit_mask == 4'b0000
                                  || (bit_mask == 4'b0001 && kept_next != 4'b0000));

    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n) begin
            phase    <= IDLE;
            busy     <= 1'b0;
            cycles   <= '0;
            edges    <= '0;
            nearest  <= '1;
            bit_mask <= 4'b0000;
            kept     <= 4'b0000;
            trial    <= 4'b0000;
        end else begin
            case (phase)
                IDLE: begin
                    if (start) begin
                        phase    <= SETTLE;
                        busy     <= 1'b1;
                        cycles   <= '0;
                        nearest  <= '1;
                        bit_mask <= 4'b1000;
                        kept     <= 4'b0000;
                        trial    <= 4'b1000;
                    end
                end

                SETTLE: begin
                    if (cycles == SETTLE_LAST) begin
                        phase  <= COUNT;
                        cycles <= '0;
                        edges  <= '0;
                    end else begin
                        cycles <= cycles + 1'b1;
                    end
                end

                COUNT: begin
                    if (!decide) begin
                        cycles <= cycles + 1'b1;
                        edges  <= total;
                    end else begin
                        cycles <= '0;
                        kept   <= kept_next;
                        if (closer)
                            nearest <= distance;

                        if (finish) begin
                            phase <= IDLE;
                            busy  <= 1'b0;
                            trial <= 4'b0000;
                        end else begin
                            phase    <= SETTLE;
                            bit_mask <= bit_mask >> 1;
                            trial    <= kept_next | (bit_mask >> 1);
                        end
                    end
                end

                default: begin
                    phase <= IDLE;
                    busy  <= 1'b0;
                    trial <= 4'b0000;
                end
            endcase
        end
    end

    // ------------------------------------------------------------------------
    // Nearest code
    // ------------------------------------------------------------------------

    // Held through the pd clear, so that the sequencer can commit it after
    // the run without a torn value
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            best <= 4'b0000;
        else if (decide && closer)
            best <= trial;
    end

endmodule
