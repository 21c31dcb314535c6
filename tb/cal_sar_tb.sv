// Calibration search testbench

`timescale 1ns / 1ps

module cal_sar_tb;

    localparam realtime HALF_PERIOD = 250ns;
    localparam int SEARCH_CYCLES = 8;
    localparam int FIRST_TRIAL_EDGE = 2;
    localparam int CYCLE_LIMIT = 24;
    localparam int HOLD_CYCLES = 2;
    localparam int GAIN_EDGES = 3;
    localparam realtime GAIN_TOGGLE = 230ns;

    logic       clk = 1'b0;
    logic       clock_run = 1'b1;
    logic       rst_n;
    logic       cmp_plant;
    logic       cmp;
    logic       stuck = 1'b0;
    logic       stuck_level = 1'b0;
    logic [5:0] code;
    logic       en;
    logic       done;
    logic       fault;
    logic       gain = 1'b1;
    logic       gain_toggle = 1'b1;
    logic       gain_held;
    realtime    last_rise = -1ns;
    real        ibias_ua = 10.0;
    real        iref_ua = 100.0;
    real        offset_mv = 0.0;
    real        iq_ma;

    logic [5:0] table_code = 6'd0;
    real        table_iq_ma;
    real        iq_table[0:63];
    real        threshold_at_100ua;
    real        beyond[5] = '{0.25, 0.5, 1.0, 4.0, 16.0};
    realtime    release_phase[19] = '{0.001ns, 0.01ns, 0.05ns, 0.1ns, 1ns, 62.5ns, 125ns, 187.5ns, 249.9ns, 250ns,
                                      250.1ns, 312.5ns, 375ns, 437.5ns, 499ns, 499.9ns, 499.95ns, 499.99ns,
                                      499.999ns};
    realtime    gain_phase[8] = '{0.001ns, 0.1ns, 1ns, 125ns, 250ns, 375ns, 499.9ns, 499.999ns};

    int failures = 0;
    int checks = 0;
    int cases = 0;
    int case_failures;
    int cycles;
    int done_cycle;
    int done_edge = SEARCH_CYCLES;
    int gain_changes = 0;

    tiara_plant plant (
        .clk(clk), .code(code), .en(en), .ibias_ua(ibias_ua), .iref_ua(iref_ua),
        .offset_mv(offset_mv), .iq_ma(iq_ma), .cmp(cmp_plant)
    );

    cal_sar dut (
        .clk(clk), .rst_n(rst_n), .cmp(cmp), .gain(gain), .code(code), .en(en), .done(done), .fault(fault),
        .gain_held(gain_held)
    );

    // Tabulate Iq with the model's own DAC, half step off as during a search
    tiara_iq reference (.code(table_code), .en(1'b1), .ibias_ua(ibias_ua), .iq_ma(table_iq_ma));

    // Force the comparator between plant and search
    assign cmp = stuck ? stuck_level : cmp_plant;

    // 2 MHz clock that can be held at either level
    always #(HALF_PERIOD) if (clock_run) clk = ~clk;

    // Toggle GAIN at a period that drifts across every phase of CLK, several times in each trial
    always #(GAIN_TOGGLE) if (gain_toggle) gain = ~gain;

    function automatic int unknown_bits(input logic [9:0] value);
        int count = 0;
        for (int i = 0; i < 10; i++)
            if (value[i] !== 1'b0 && value[i] !== 1'b1) count++;
        return count;
    endfunction

    function automatic bit rail(input logic [5:0] value);
        return value == 6'd0 || value == 6'd63;
    endfunction

    // Largest code whose Iq is at or below the plant's threshold, else code 0
    function automatic int ideal_code();
        int best = 0;
        for (int c = 0; c < 64; c++)
            if (iq_table[c] <= plant.u_sense.threshold_ma) best = c;
        return best;
    endfunction

    // Midway between a code's Iq and the next one's, half a step above code 63
    function automatic real target_for(input int value);
        if (value < 63) return (iq_table[value] + iq_table[value + 1]) / 2.0;
        return iq_table[63] + (iq_table[63] - iq_table[62]) / 2.0;
    endfunction

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            case_failures++;
            $display("    FAIL %s (at %t: code %0d en %b done %b fault %b gain_held %b)", what, $realtime, code, en, done,
                     fault, gain_held);
        end
    endtask

    task automatic check_known(input string when);
        check(unknown_bits({code, en, done, fault, gain_held}) == 0, {"known outputs ", when});
    endtask

    task automatic check_reset_values(input string when);
        check_known(when);
        check(code === 6'd32 && en === 1'b0 && done === 1'b0 && fault === 1'b0 && gain_held === 1'b1,
              {"reset values ", when});
    endtask

    // Move the threshold with IREF, which it follows in proportion while the offset is zero
    task automatic set_target(input real target_ma);
        iref_ua = 100.0 * target_ma / threshold_at_100ua;
        #1;
    endtask

    // Assert reset, then release it at a given time after a rising CLK edge
    task automatic begin_search_at(input real target_ma, input realtime phase);
        case_failures = 0;
        rst_n = 1'b0;
        #1;
        check_reset_values("1 ns after RST_N falls");
        set_target(target_ma);
        @(posedge clk);
        #(phase);
        rst_n = 1'b1;
        cycles = 0;
        done_cycle = 0;
        done_edge = SEARCH_CYCLES;
    endtask

    // Release on the falling CLK edge
    task automatic begin_search(input real target_ma);
        begin_search_at(target_ma, HALF_PERIOD);
    endtask

    task automatic next_edge();
        @(posedge clk);
        #1;
        cycles++;
        check_known($sformatf("after rising edge %0d", cycles));
    endtask

    // Follow the search to DONE and check its end, then that the result holds
    task automatic finish_search(input string name, input int expected);
        logic [5:0] final_code;
        logic       final_fault;

        while (done !== 1'b1 && cycles < CYCLE_LIMIT) begin
            next_edge();
            if (done !== 1'b1 && cycles < done_edge)
                check(en === (cycles >= FIRST_TRIAL_EDGE), $sformatf("EN %0d after rising edge %0d",
                      cycles >= FIRST_TRIAL_EDGE, cycles));
            check(gain_held === 1'b1, $sformatf("gain_held high after rising edge %0d", cycles));
        end
        done_cycle = cycles;

        check(done === 1'b1, "DONE rises");
        check(done_cycle == done_edge, $sformatf("DONE on rising edge %0d", done_edge));
        check(code === expected[5:0], $sformatf("code %0d", expected));
        check(fault === rail(code), "FAULT exactly at a rail");
        check(en === 1'b0, "EN low with DONE");

        final_code = code;
        final_fault = fault;
        repeat (HOLD_CYCLES) begin
            next_edge();
            check(code === final_code && fault === final_fault && done === 1'b1 && en === 1'b0,
                  "result held after DONE");
        end

        cases++;
        $display("%-36s code %2d  ideal %2d  fault %b  done on edge %0d  %s",
                 name, final_code, expected, final_fault, done_cycle, case_failures == 0 ? "pass" : "FAIL");
    endtask

    task automatic search(input string name, input real target_ma);
        begin_search(target_ma);
        finish_search(name, ideal_code());
    endtask

    // Stop the clock after a rising edge (held high) or after the next falling edge (held low)
    task automatic stop_clock(input int edge_count, input bit held_high, input realtime stop_time);
        logic [9:0] held;

        repeat (edge_count) next_edge();
        if (!held_high) begin
            @(negedge clk);
            #1;
        end
        clock_run = 1'b0;
        held = {code, en, done, fault, gain_held};
        #(stop_time);
        check(clk === held_high, "CLK held during the stop");
        check({code, en, done, fault, gain_held} === held, "outputs held while CLK is stopped");
        check_known("at the end of the stop");
        clock_run = 1'b1;
    endtask

    // Check every change of gain_held outside reset: only on a rising edge, with EN low before and after it
    always @(posedge clk) begin
        logic en_before;
        logic held_before;

        en_before = en;
        held_before = gain_held;
        last_rise = $realtime;
        #1;
        if (gain_held !== held_before && rst_n === 1'b1) begin
            gain_changes++;
            check(en_before === 1'b0 && en === 1'b0, "gain_held changes only with EN low before and after the edge");
        end
    end

    always @(gain_held)
        if (rst_n === 1'b1 && $realtime != last_rise)
            check(1'b0, "gain_held changes only on a rising CLK edge");

    // Whole run
    initial begin
        real   low;
        real   high;
        real   target;
        real   step;
        int    interrupted;
        int    resumed;
        int    edges;
        string level;

        $timeformat(-9, 0, " ns", 0);

        // Tabulate Iq against code
        for (int c = 0; c < 64; c++) begin
            table_code = 6'(c);
            #1;
            iq_table[c] = table_iq_ma;
        end
        threshold_at_100ua = plant.u_sense.threshold_ma;
        $display("Iq %.4f mA at code 0 and %.4f mA at code 63, threshold %.4f mA at IREF 100 uA",
                 iq_table[0], iq_table[63], threshold_at_100ua);

        // Place targets a quarter, half and three quarters of a step above every code
        $display("-- targets across the code range");
        for (int c = 0; c < 63; c++) begin
            low = iq_table[c];
            high = iq_table[c + 1];
            for (int quarter = 1; quarter <= 3; quarter++) begin
                target = low + (high - low) * quarter / 4.0;
                search($sformatf("target %.4f mA", target), target);
            end
        end

        // Place targets past both rails
        $display("-- targets beyond the rails");
        step = iq_table[1] - iq_table[0];
        foreach (beyond[i]) begin
            target = iq_table[0] - step * beyond[i];
            search($sformatf("target %.4f mA", target), target);
        end
        step = iq_table[63] - iq_table[62];
        foreach (beyond[i]) begin
            target = iq_table[63] + step * beyond[i];
            search($sformatf("target %.4f mA", target), target);
        end
        search("IREF open", 0.0);

        // Hold the comparator at either level
        $display("-- comparator stuck");
        stuck = 1'b1;
        stuck_level = 1'b0;
        begin_search(threshold_at_100ua);
        finish_search("CMP stuck at 0", 63);
        stuck_level = 1'b1;
        begin_search(threshold_at_100ua);
        finish_search("CMP stuck at 1", 0);
        stuck = 1'b0;

        // Assert reset after each rising edge of a search, with CLK high and with CLK low
        $display("-- reset during a search");
        for (int edge_count = 1; edge_count <= SEARCH_CYCLES; edge_count++) begin
            for (int phase = 0; phase < 2; phase++) begin
                interrupted = edge_count % 2 ? 63 : 0;
                resumed = 9 * edge_count - 4 * phase;
                level = phase ? "low" : "high";
                begin_search(target_for(interrupted));
                repeat (edge_count) next_edge();
                #(phase ? 349ns : 99ns);
                rst_n = 1'b0;
                #1;
                check_reset_values($sformatf("at once, reset after edge %0d", edge_count));
                begin_search(target_for(resumed));
                finish_search($sformatf("reset after edge %0d with CLK %s", edge_count, level), ideal_code());
            end
        end

        // Stop the clock for 5 us after each rising edge of a search, held high and held low
        $display("-- clock stopped during a search");
        for (int edge_count = 1; edge_count < SEARCH_CYCLES; edge_count++) begin
            for (int held_high = 0; held_high < 2; held_high++) begin
                resumed = 7 * edge_count + 11 * held_high + 3;
                level = held_high ? "high" : "low";
                begin_search(target_for(resumed));
                stop_clock(edge_count, held_high, 5us);
                finish_search($sformatf("CLK held %s after edge %0d", level, edge_count), ideal_code());
            end
        end

        // Release RST_N at phases across the CLK period, down to 1 ps from either side of a rising edge
        $display("-- reset released at every phase of CLK");
        foreach (release_phase[i]) begin
            resumed = 3 * i + 5;
            begin_search_at(target_for(resumed), release_phase[i]);
            finish_search($sformatf("release %.3f ns after a rising edge", release_phase[i]), ideal_code());
        end

        // Clear the bit under trial while EN is high, and check that the search starts again
        $display("-- EN high with no bit under trial");
        for (int edge_count = FIRST_TRIAL_EDGE; edge_count < SEARCH_CYCLES; edge_count++) begin
            resumed = 11 * edge_count + 1;
            begin_search(target_for(resumed));
            repeat (edge_count) next_edge();
            #100ns;
            force dut.trial = 6'b000000;
            #1;
            release dut.trial;
            check(en === 1'b1 && dut.trial === 6'b000000, "EN high with trial cleared");
            done_edge = edge_count + SEARCH_CYCLES - 1;
            finish_search($sformatf("trial cleared after edge %0d", edge_count), ideal_code());
        end
        gain_toggle = 1'b0;

        // Hold GAIN low through a search, and check that gain_held follows on the first edge after DONE
        $display("-- GAIN held low through a search");
        gain = 1'b0;
        begin_search(target_for(40));
        repeat (SEARCH_CYCLES) begin
            next_edge();
            check(gain_held === 1'b1, $sformatf("gain_held high after rising edge %0d", cycles));
        end
        check(done === 1'b1 && code === 6'(ideal_code()), $sformatf("DONE on rising edge %0d", SEARCH_CYCLES));
        next_edge();
        check(gain_held === 1'b0, "gain_held low on the first rising edge after DONE");
        cases++;
        $display("%-36s gain_held %b after rising edge %0d  %s", "GAIN low through a search", gain_held, cycles,
                 case_failures == 0 ? "pass" : "FAIL");

        // Step GAIN after DONE at phases across the period, and count the edges until gain_held follows
        $display("-- GAIN stepped after DONE");
        gain = 1'b1;
        begin_search(target_for(21));
        finish_search("GAIN high", ideal_code());
        for (int repeat_count = 0; repeat_count < 2; repeat_count++) begin
            foreach (gain_phase[i]) begin
                case_failures = 0;
                @(posedge clk);
                #(gain_phase[i]);
                gain = ~gain;
                edges = 0;
                while (gain_held !== gain && edges < CYCLE_LIMIT) begin
                    next_edge();
                    edges++;
                end
                check(edges == GAIN_EDGES, $sformatf("gain_held follows GAIN on rising edge %0d", GAIN_EDGES));
                cases++;
                $display("%-36s gain_held follows on edge %0d  %s",
                         $sformatf("GAIN %b at %.3f ns after an edge", gain, gain_phase[i]), edges,
                         case_failures == 0 ? "pass" : "FAIL");
            end
        end

        $display("gain_held changed on %0d rising edges outside reset, each with EN low before and after", gain_changes);
        $display("%0d cases, %0d checks", cases, checks);
        $display("failures = %0d", failures);
        $finish;
    end

    // Count a run that never ends as a failure, so that the figure is still printed
    initial begin
        #50ms;
        failures++;
        $display("    FAIL the run did not end within 50 ms");
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
