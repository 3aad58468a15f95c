// ---------------------------------------------------------------
// test_sequencer_reset_tb.sv  unknown outputs after reset
// ---------------------------------------------------------------
`timescale 1ns/1ps

module test_sequencer_reset_tb;

    localparam real CLOCK_NS  = 1000.0;
    localparam real PERIOD_NS = 1.0e6 / 48.6;

    reg        clk;
    reg        clock_on;
    reg        rst_n;
    reg        test;
    reg        cmp;
    reg        oscillating;
    wire       loop_close;
    wire       cmp_clk_en;
    wire [9:0] count;
    wire       done;
    integer    unknown;
    integer    checks;

    test_sequencer dut (.*);

    // ---------------------------------------------------------------
    // Clock and comparator
    // ---------------------------------------------------------------
    // Every register starts unknown. The clock stays low until
    // clock_on, so the first checks see the asynchronous reset alone.
    initial clk = 1'b0;
    always #(CLOCK_NS / 2) clk = clock_on ? ~clk : 1'b0;

    initial begin
        cmp = 1'b0;
        forever begin
            wait (oscillating);
            #(PERIOD_NS / 2) cmp = oscillating;
            #(PERIOD_NS / 2) cmp = 1'b0;
        end
    end

    // ---------------------------------------------------------------
    // Checkpoints
    // ---------------------------------------------------------------
    task check(input [8*40-1:0] point);
        integer bit_index;
        integer found;
        reg [12:0] outputs;
        begin
            outputs = {loop_close, cmp_clk_en, count, done};
            found = 0;
            for (bit_index = 0; bit_index < 13; bit_index = bit_index + 1)
                if (outputs[bit_index] === 1'bx || outputs[bit_index] === 1'bz)
                    found = found + 1;
            $display("check %-36s at %9.3f us  outputs %b  unknown %0d", point,
                     $realtime / 1000.0, outputs, found);
            unknown = unknown + found;
            checks  = checks + 1;
        end
    endtask

    // ---------------------------------------------------------------
    // Sequence
    // ---------------------------------------------------------------
    initial begin
        unknown     = 0;
        checks      = 0;
        clock_on    = 1'b0;
        oscillating = 1'b0;
        rst_n       = 1'b0;
        test        = 1'b0;

        #10   check("reset, clock stopped");
        test = 1'b1;
        #10   check("reset, test high, clock stopped");
        clock_on = 1'b1;
        #(3.3 * CLOCK_NS) check("reset, clock running");

        rst_n = 1'b1;
        #1    check("reset released");
        #(30 * CLOCK_NS)  check("settling");
        #(40 * CLOCK_NS)  check("loop closed");
        oscillating = 1'b1;
        #(100 * CLOCK_NS) check("comparator clock running");
        #(60 * CLOCK_NS)  check("counting");
        #(200 * CLOCK_NS) check("count done");

        rst_n = 1'b0;
        #1    check("reset after done");
        test = 1'b0;
        #(2 * CLOCK_NS)   check("reset, test low");
        rst_n = 1'b1;
        #(5.2 * CLOCK_NS) check("released with test low");

        test = 1'b1;
        #(230.4 * CLOCK_NS) check("second sequence counting");
        rst_n = 1'b0;
        #1    check("reset during the count");
        #(2 * CLOCK_NS)   rst_n = 1'b1;
        #(1200 * CLOCK_NS) check("sequence after reset");
        test = 1'b0;
        #1    check("test low");

        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
