// ---------------------------------------------------------------
// test_sequencer.sv  test-mode loop sequence and period counter
// ---------------------------------------------------------------
`timescale 1ns/1ps

module test_sequencer (
    input  wire       clk,
    input  wire       rst_n,
    input  wire       test,
    input  wire       cmp,
    output wire       loop_close,
    output wire       cmp_clk_en,
    output wire [9:0] count,
    output wire       done
);

    // ---------------------------------------------------------------
    // Sequence lengths
    // ---------------------------------------------------------------
    localparam SETTLE_CYCLES = 60;
    localparam RING_CYCLES   = 100;
    localparam SKIP_EDGES    = 2;
    localparam COUNT_EDGES   = 8;

    reg       cmp_meta;
    reg       cmp_sync;
    reg       cmp_last;
    reg       closed;
    reg       sampling;
    reg       finished;
    reg       reported;
    reg       gate_open;
    reg [3:0] edges;
    reg [9:0] cycles;
    wire      rise;
    wire      counting;

    assign rise     = cmp_sync & ~cmp_last;
    assign counting = edges >= SKIP_EDGES;

    // ---------------------------------------------------------------
    // Sequence and period count
    // ---------------------------------------------------------------
    // The timer and the period count share one register, since the
    // timer is idle once the comparator clock runs.
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cmp_meta <= 1'b0;
            cmp_sync <= 1'b0;
            cmp_last <= 1'b0;
            closed   <= 1'b0;
            sampling <= 1'b0;
            finished <= 1'b0;
            reported <= 1'b0;
            edges    <= 0;
            cycles   <= 0;
        end else if (!test) begin
            cmp_meta <= 1'b0;
            cmp_sync <= 1'b0;
            cmp_last <= 1'b0;
            closed   <= 1'b0;
            sampling <= 1'b0;
            finished <= 1'b0;
            reported <= 1'b0;
            edges    <= 0;
            cycles   <= 0;
        end else begin
            cmp_meta <= cmp;
            cmp_sync <= cmp_meta;
            cmp_last <= cmp_sync;
            reported <= finished;

            if (!closed) begin
                if (cycles == SETTLE_CYCLES - 1) begin
                    closed <= 1'b1;
                    cycles <= 0;
                end else begin
                    cycles <= cycles + 10'd1;
                end
            end else if (!sampling) begin
                if (cycles == RING_CYCLES - 1) begin
                    sampling <= 1'b1;
                    cycles   <= 0;
                end else begin
                    cycles <= cycles + 10'd1;
                end
            end else if (!finished) begin
                if (rise)
                    edges <= edges + 4'd1;

                if (rise && edges == SKIP_EDGES - 1)
                    cycles <= 0;
                else if (counting && cycles != 10'h3ff)
                    cycles <= cycles + 10'd1;

                // A stalled oscillator ends the count at saturation.
                if (rise && edges == SKIP_EDGES + COUNT_EDGES - 1)
                    finished <= 1'b1;
                else if (counting && cycles == 10'h3fe)
                    finished <= 1'b1;
            end
        end
    end

    // ---------------------------------------------------------------
    // Comparator clock enable
    // ---------------------------------------------------------------
    // Changed while clk is low, so the static gate after it passes
    // whole clock pulses only.
    always @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            gate_open <= 1'b0;
        else
            gate_open <= test & sampling;
    end

    // ---------------------------------------------------------------
    // Outputs
    // ---------------------------------------------------------------
    // Qualified by test directly, so they drop without a clock edge.
    // The count word stays at zero until the count is complete, so the
    // output drivers do not switch while the oscillation is counted,
    // and done follows one clock later, once the word has settled.
    assign loop_close = test & closed;
    assign cmp_clk_en = test & gate_open;
    assign count      = (test & finished) ? cycles : 10'd0;
    assign done       = test & reported;

endmodule
