// ---------------------------------------------------------------
// test_sequencer_tb.sv  test count against its reference model
// ---------------------------------------------------------------
`timescale 1ns/1ps

module test_sequencer_tb;

    // ---------------------------------------------------------------
    // Test sequence
    // ---------------------------------------------------------------
    localparam real CLOCK_NS      = 1000.0;
    localparam real NOMINAL_KHZ   = 48.6;
    localparam integer SETTLE     = 40;
    localparam integer RING       = 20;
    localparam integer SKIP       = 1;
    localparam integer COUNTED    = 8;
    localparam integer SATURATION = 1023;

    localparam integer MAX_EVENTS = 2000;
    localparam real SPAN_NS       = 2.5e6;

    // ---------------------------------------------------------------
    // Device under test
    // ---------------------------------------------------------------
    reg        clk;
    reg        rst_n;
    reg        test;
    reg        cmp;
    wire       loop_close;
    wire       cmp_clk_en;
    wire [9:0] count;
    wire       done;

    test_sequencer dut (.*);

    // rising edges at whole microseconds
    initial clk = 1'b1;
    always #(CLOCK_NS / 2) clk = ~clk;

    // ---------------------------------------------------------------
    // Case kinds
    // ---------------------------------------------------------------
    localparam integer KIND_CLEAN         = 0;
    localparam integer KIND_DEAD          = 1;
    localparam integer KIND_STUCK_HIGH    = 2;
    localparam integer KIND_STALL         = 3;
    localparam integer KIND_CHATTER_RISE  = 4;
    localparam integer KIND_CHATTER_EARLY = 5;
    localparam integer KIND_CHATTER_FALL  = 6;
    localparam integer KIND_DROP          = 7;
    localparam integer KIND_RESET         = 8;
    localparam integer KIND_DIP           = 9;

    function integer kind_of(input [8*16-1:0] name);
        begin
            case (name)
                "clean":         kind_of = KIND_CLEAN;
                "dead":          kind_of = KIND_DEAD;
                "stuck_high":    kind_of = KIND_STUCK_HIGH;
                "stall":         kind_of = KIND_STALL;
                "chatter_rise":  kind_of = KIND_CHATTER_RISE;
                "chatter_early": kind_of = KIND_CHATTER_EARLY;
                "chatter_fall":  kind_of = KIND_CHATTER_FALL;
                "drop":          kind_of = KIND_DROP;
                "reset":         kind_of = KIND_RESET;
                "dip":           kind_of = KIND_DIP;
                default:         kind_of = -1;
            endcase
        end
    endfunction

    // ---------------------------------------------------------------
    // Comparator waveform
    // ---------------------------------------------------------------
    integer bench_errors;
    integer failures;
    integer cases_run;

    real    event_time  [0:MAX_EVENTS-1];
    reg     event_level [0:MAX_EVENTS-1];
    integer event_count;
    integer event_next;

    initial begin
        cmp         = 1'b0;
        event_count = 0;
        event_next  = 0;
    end

    always begin : drive
        wait (event_next < event_count);
        if (event_time[event_next] > $realtime)
            #(event_time[event_next] - $realtime);
        cmp        = event_level[event_next];
        event_next = event_next + 1;
    end

    // An edge exactly on a clock edge would race the sampling flop, so
    // it is moved by 1 ns.
    task add_event(input real time_ns, input reg level);
        real rounded;
        begin
            rounded = $floor(time_ns + 0.5);
            if (rounded - CLOCK_NS * $floor(rounded / CLOCK_NS) == 0.0)
                rounded = rounded + 1.0;
            if (event_count >= MAX_EVENTS) begin
                $display("bench error: more than %0d comparator edges", MAX_EVENTS);
                bench_errors = bench_errors + 1;
            end else if (event_count > 0 && rounded <= event_time[event_count-1]) begin
                $display("bench error: comparator edges out of order at %0.1f ns", rounded);
                bench_errors = bench_errors + 1;
            end else begin
                event_time[event_count]  = rounded;
                event_level[event_count] = level;
                event_count = event_count + 1;
            end
        end
    endtask

    task clear_events;
        begin
            disable drive;
            event_count = 0;
            event_next  = 0;
            cmp         = 1'b0;
        end
    endtask

    // One period from its rising crossing, with the chatter of the
    // case in every such period (1 is each one). A chatter pulse lasts
    // exactly one clock period, one wrong decision of the comparator.
    // A dip is a low pulse of the given length after each rise.
    task add_period(input real rise_ns, input real period_ns, input real duty,
                    input integer index, input integer every, input real dip_ns,
                    input integer kind_code);
        reg chatter;
        begin
            chatter = every > 0 && index % every == 0;
            if (chatter && kind_code == KIND_CHATTER_EARLY) begin
                add_event(rise_ns - 2100.0, 1'b1);
                add_event(rise_ns - 1100.0, 1'b0);
            end
            add_event(rise_ns, 1'b1);
            if (chatter && kind_code == KIND_CHATTER_RISE) begin
                add_event(rise_ns + 900.0, 1'b0);
                add_event(rise_ns + 1900.0, 1'b1);
            end
            if (kind_code == KIND_DIP) begin
                add_event(rise_ns + 900.0, 1'b0);
                add_event(rise_ns + 900.0 + dip_ns, 1'b1);
            end
            add_event(rise_ns + duty * period_ns, 1'b0);
            if (chatter && kind_code == KIND_CHATTER_FALL) begin
                add_event(rise_ns + duty * period_ns + 900.0, 1'b1);
                add_event(rise_ns + duty * period_ns + 1900.0, 1'b0);
            end
        end
    endtask

    // ---------------------------------------------------------------
    // Observed outputs
    // ---------------------------------------------------------------
    real    seen_loop;
    real    seen_clock;
    real    seen_done;
    integer seen_count;
    integer misbehaviour;
    reg [9:0] last_count;
    reg       last_done;

    task forget_outputs;
        begin
            seen_loop  = -1.0;
            seen_clock = -1.0;
            seen_done  = -1.0;
            seen_count = -1;
        end
    endtask

    always @(posedge loop_close) if (seen_loop < 0.0) seen_loop = $realtime;
    always @(posedge cmp_clk_en) if (seen_clock < 0.0) seen_clock = $realtime;
    always @(posedge done) if (seen_done < 0.0) begin
        seen_done  = $realtime;
        seen_count = count;
    end

    // Output rules, checked between clock edges: every output is zero
    // without test, the word is zero until one clock before done, and
    // it holds while done is high.
    initial begin
        misbehaviour = 0;
        last_count   = 0;
        last_done    = 1'b0;
    end

    always @(negedge clk) begin
        if (^{loop_close, cmp_clk_en, count, done} === 1'bx) begin
            if (rst_n === 1'b1)
                note_misbehaviour("an output is unknown");
        end else if (!test || !rst_n) begin
            if ({loop_close, cmp_clk_en, count, done} != 0)
                note_misbehaviour("an output is set without test or in reset");
        end else if (done && !last_done && count != last_count) begin
            note_misbehaviour("the word changed as done rose");
        end else if (done && last_done && count != last_count) begin
            note_misbehaviour("the word changed while done was high");
        end else if (!done && count != 0 && last_count != 0 && !last_done) begin
            note_misbehaviour("the word stood for two clocks without done");
        end
        last_count = count;
        last_done  = done;
    end

    task note_misbehaviour(input [8*48-1:0] what);
        begin
            if (misbehaviour == 0)
                $display("  %0s at %0.1f us", what, $realtime / 1000.0);
            misbehaviour = misbehaviour + 1;
        end
    endtask

    // Each output must be zero within 1 ns of test falling or reset.
    task expect_zero_now(input [8*16-1:0] after);
        begin
            #1;
            if ({loop_close, cmp_clk_en, count, done} !== 0) begin
                $display("  outputs not zero 1 ns after %0s", after);
                misbehaviour = misbehaviour + 1;
            end
        end
    endtask

    // ---------------------------------------------------------------
    // Reference model
    // ---------------------------------------------------------------
    // The model samples the waveform it drives at each rising clock
    // edge from the start of the sequence. A high sample counts as a
    // rise when the samples before it were low for a quarter of the
    // nominal period in whole cycles. The count is the number of clock
    // edges from the second counted rise to the tenth, or 1023 if the
    // tenth does not come in time.
    localparam integer QUARTER_CYCLES = 5;

    integer model_count;
    real    model_loop;
    real    model_clock;
    real    model_done_early;
    real    model_done_late;
    integer model_doubtful;

    task run_model(input real start_ns);
        integer rises [0:SKIP+COUNTED-1];
        integer found;
        integer index;
        integer sample_edge;
        integer low_run;
        integer level;
        integer first_edge;
        integer clock_edge;
        integer restart_edge;
        integer final_edge;
        begin
            model_doubtful = 0;

            // sequence timing
            first_edge  = $rtoi($floor(start_ns / CLOCK_NS)) + 1;
            model_loop  = (first_edge + SETTLE - 1) * CLOCK_NS;
            clock_edge  = first_edge + SETTLE + RING - 1;
            model_clock = clock_edge * CLOCK_NS + CLOCK_NS / 2;

            // counted rises after the comparator clock starts
            found   = 0;
            index   = 0;
            level   = 0;
            low_run = 0;
            for (sample_edge = first_edge;
                 sample_edge <= clock_edge + 2 * SATURATION + 20 && found < SKIP + COUNTED;
                 sample_edge = sample_edge + 1) begin
                while (index < event_count && event_time[index] < sample_edge * CLOCK_NS) begin
                    level = event_level[index];
                    index = index + 1;
                end
                if (level == 1 && low_run >= QUARTER_CYCLES) begin
                    if (sample_edge >= clock_edge - 3 && sample_edge <= clock_edge + 1)
                        model_doubtful = 1;
                    if (sample_edge > clock_edge) begin
                        rises[found] = sample_edge;
                        found = found + 1;
                    end
                end
                low_run = level == 1 ? 0 : low_run + 1;
            end

            // word and time of done. The time-out runs from the start of
            // the comparator clock, then from the last skipped rise.
            if (found < SKIP || rises[SKIP-1] - clock_edge > SATURATION - 3) begin
                model_count      = SATURATION;
                model_done_early = (clock_edge + SATURATION - 2) * CLOCK_NS;
                model_done_late  = (clock_edge + SATURATION + 4) * CLOCK_NS;
                if (found >= SKIP && rises[SKIP-1] - clock_edge < SATURATION + 3)
                    model_doubtful = 1;
            end else begin
                restart_edge = rises[SKIP-1];
                if (found < SKIP + COUNTED || rises[SKIP+COUNTED-1] - restart_edge > SATURATION - 3) begin
                    model_count      = SATURATION;
                    model_done_early = (restart_edge + SATURATION - 2) * CLOCK_NS;
                    model_done_late  = (restart_edge + SATURATION + 6) * CLOCK_NS;
                    if (found == SKIP + COUNTED
                        && rises[SKIP+COUNTED-1] - restart_edge < SATURATION + 3)
                        model_doubtful = 1;
                end else begin
                    final_edge       = rises[SKIP+COUNTED-1];
                    model_count      = final_edge - restart_edge;
                    model_done_early = (final_edge + 1) * CLOCK_NS;
                    model_done_late  = (final_edge + 5) * CLOCK_NS;
                end
            end
        end
    endtask

    // ---------------------------------------------------------------
    // One case
    // ---------------------------------------------------------------
    task run_case(input [8*24-1:0] name, input [8*16-1:0] kind_name, input real frequency_khz,
                  input real phase_us, input real argument, input integer expected);
        integer kind_code;
        integer periods;
        integer index;
        integer every;
        integer failed;
        real    period_ns;
        real    duty;
        real    start_ns;
        real    first_rise_ns;
        real    limit_ns;
        begin
            kind_code = kind_of(kind_name);
            failed    = 0;
            if (kind_code < 0 || frequency_khz <= 0.0 || phase_us < 3.0) begin
                $display("bench error: case %0s has kind %0s, f0 %0.3f kHz, phase %0.3f us", name,
                         kind_name, frequency_khz, phase_us);
                bench_errors = bench_errors + 1;
            end else begin

                // idle, then test raised between clock edges
                rst_n = 1'b0;
                test  = 1'b0;
                clear_events;
                forget_outputs;
                #(10 * CLOCK_NS);
                @(posedge clk) #(0.3 * CLOCK_NS);
                rst_n = 1'b1;
                #(3 * CLOCK_NS);
                misbehaviour = 0;
                test     = 1'b1;
                start_ns = $realtime;

                // comparator edges, phase counted from where the
                // comparator clock is due
                period_ns     = 1.0e6 / frequency_khz;
                first_rise_ns = start_ns + (SETTLE + RING) * CLOCK_NS + phase_us * 1000.0;
                periods       = $rtoi(SPAN_NS / period_ns) + 1;
                duty          = 0.5;
                every         = 0;
                case (kind_code)
                    KIND_CLEAN:         if (argument > 0.0) duty = argument;
                    KIND_STALL:         periods = $rtoi(argument);
                    KIND_CHATTER_RISE,
                    KIND_CHATTER_EARLY,
                    KIND_CHATTER_FALL:  every = $rtoi(argument);
                    default:            ;
                endcase
                if (kind_code == KIND_STUCK_HIGH)
                    add_event(first_rise_ns, 1'b1);
                else if (kind_code != KIND_DEAD)
                    for (index = 0; index < periods; index = index + 1)
                        add_period(first_rise_ns + index * period_ns, period_ns, duty, index,
                                   every, argument * 1000.0, kind_code);

                // test dropped or reset pulsed, then a whole new sequence
                if (kind_code == KIND_DROP || kind_code == KIND_RESET) begin
                    #(argument * 1000.0);
                    if (kind_code == KIND_DROP) begin
                        test = 1'b0;
                        expect_zero_now("test fell");
                        #(7.3 * CLOCK_NS);
                        test = 1'b1;
                    end else begin
                        rst_n = 1'b0;
                        expect_zero_now("reset");
                        #(3.3 * CLOCK_NS);
                        rst_n = 1'b1;
                    end
                    start_ns = $realtime;
                    forget_outputs;
                end

                run_model(start_ns);
                limit_ns = model_done_late + 100 * CLOCK_NS;
                while (seen_done < 0.0 && $realtime <= limit_ns)
                    @(posedge clk);
                #(5 * CLOCK_NS);

                // judgement
                if (model_doubtful) begin
                    $display("bench error: case %0s lies on a rule's boundary", name);
                    bench_errors = bench_errors + 1;
                    failed = 1;
                end
                if (expected >= 0 && model_count != expected) begin
                    $display("bench error: case %0s model gives %0d, hand count %0d", name,
                             model_count, expected);
                    bench_errors = bench_errors + 1;
                    failed = 1;
                end
                if (seen_loop < model_loop || seen_loop > model_loop + 1.0) begin
                    $display("  loop closed at %0.3f us, model %0.3f us", seen_loop / 1000.0,
                             model_loop / 1000.0);
                    failed = 1;
                end
                if (seen_clock < model_clock || seen_clock > model_clock + 1.0) begin
                    $display("  comparator clock at %0.3f us, model %0.3f us", seen_clock / 1000.0,
                             model_clock / 1000.0);
                    failed = 1;
                end
                if (seen_done < model_done_early || seen_done > model_done_late) begin
                    $display("  done at %0.3f us, model %0.3f us to %0.3f us", seen_done / 1000.0,
                             model_done_early / 1000.0, model_done_late / 1000.0);
                    failed = 1;
                end
                if (seen_count !== model_count)
                    failed = 1;
                if (misbehaviour != 0)
                    failed = 1;

                $display("case %-16s %-13s %7.3f kHz  count %4d  model %4d  %0s", name, kind_name,
                         frequency_khz, seen_count, model_count, failed ? "MISS" : "pass");
                failures  = failures + failed;
                cases_run = cases_run + 1;
            end
        end
    endtask

    // ---------------------------------------------------------------
    // Case table
    // ---------------------------------------------------------------
    // One case a line: name, kind, f0 in kHz, phase of the first rise
    // after the comparator clock in us, argument, hand count or -1.
    integer     table_file;
    integer     fields;
    integer     expected;
    reg [8*200-1:0] line;
    reg [8*24-1:0]  name;
    reg [8*16-1:0]  kind_name;
    reg [8*200-1:0] table_path;
    real        frequency_khz;
    real        phase_us;
    real        argument;

    initial begin
        rst_n        = 1'b0;
        test         = 1'b0;
        bench_errors = 0;
        failures     = 0;
        cases_run    = 0;

        if (!$value$plusargs("cases=%s", table_path)) begin
            $display("bench error: no case table (+cases=FILE)");
            $finish;
        end
        table_file = $fopen(table_path, "r");
        if (table_file == 0) begin
            $display("bench error: case table %0s not found", table_path);
            $finish;
        end

        while (!$feof(table_file)) begin
            line = 0;
            if ($fgets(line, table_file) != 0 && line_is_case(line)) begin
                fields = $sscanf(line, "%s %s %f %f %f %d", name, kind_name, frequency_khz,
                                 phase_us, argument, expected);
                if (fields != 6) begin
                    $display("bench error: unreadable case line: %0s", line);
                    bench_errors = bench_errors + 1;
                end else begin
                    run_case(name, kind_name, frequency_khz, phase_us, argument, expected);
                end
            end
        end
        $fclose(table_file);

        if (cases_run == 0) begin
            $display("bench error: the case table holds no case");
            bench_errors = bench_errors + 1;
        end
        $display("cases = %0d", cases_run);
        if (bench_errors == 0)
            $display("failures = %0d", failures);
        else
            $display("bench errors: %0d", bench_errors);
        $finish;
    end

    // A line starting with # is a comment.
    function integer line_is_case(input [8*200-1:0] text);
        integer position;
        reg     seen;
        begin
            line_is_case = 0;
            seen = 0;
            for (position = 199; position >= 0; position = position - 1) begin
                if (!seen && text[8*position +: 8] != 0 && text[8*position +: 8] != " "
                    && text[8*position +: 8] != "\t" && text[8*position +: 8] != "\n") begin
                    seen = 1;
                    line_is_case = text[8*position +: 8] != "#";
                end
            end
        end
    endfunction

endmodule
