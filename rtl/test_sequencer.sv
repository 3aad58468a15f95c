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
    localparam SETTLE_CYCLES = 40;
    localparam RING_CYCLES   = 20;
    localparam SKIP_EDGES    = 1;
    localparam COUNT_EDGES   = 8;

    // A rise counts only after the comparator has been low for 5 clk
    // cycles. That is a quarter of the 20.6-cycle nominal period and
    // below the 8.3-cycle half period at 60 kHz, so a wrong decision
    // at either crossing adds no edge.
    localparam QUIET_CYCLES  = 5;

    reg       cmp_meta;
    reg       cmp_sync;
    reg [2:0] quiet;
    reg       closed;
    reg       sampling;
    reg       finished;
    reg       reported;
    reg       gate_open;
    reg [3:0] edges;
    reg [9:0] cycles;
    wire      rise;
    wire      restart;

    assign rise    = cmp_sync & (quiet == QUIET_CYCLES);
    assign restart = rise & (edges == SKIP_EDGES - 1);

    // ---------------------------------------------------------------
    // Sequence and period count
    // ---------------------------------------------------------------
    // The timer and the period count share one register. It runs from
    // the start of the comparator clock, restarts at the last skipped
    // edge and ends the test on reaching 1023. A dead oscillator then
    // reads 1023 after 1023 cycles, and a stalled one within 2046.
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cmp_meta <= 1'b0;
            cmp_sync <= 1'b0;
            quiet    <= 0;
            closed   <= 1'b0;
            sampling <= 1'b0;
            finished <= 1'b0;
            reported <= 1'b0;
            edges    <= 0;
            cycles   <= 0;
        end else if (!test) begin
            cmp_meta <= 1'b0;
            cmp_sync <= 1'b0;
            quiet    <= 0;
            closed   <= 1'b0;
            sampling <= 1'b0;
            finished <= 1'b0;
            reported <= 1'b0;
            edges    <= 0;
            cycles   <= 0;
        end else begin
            cmp_meta <= cmp;
            cmp_sync <= cmp_meta;
            reported <= finished;

            if (cmp_sync)
                quiet <= 0;
            else if (quiet != QUIET_CYCLES)
                quiet <= quiet + 3'd1;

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

                if (restart) begin
                    cycles <= 0;
                end else if (cycles == 10'h3fe) begin
                    cycles   <= 10'h3ff;
                    finished <= 1'b1;
                end else begin
                    cycles <= cycles + 10'd1;
                end

                if (rise && edges == SKIP_EDGES + COUNT_EDGES - 1)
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
