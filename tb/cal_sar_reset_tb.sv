// Calibration search reset test

`timescale 1ns / 1ps

// One power-up of cal_sar. Every input stays unknown until START, as before the logic supply is up.
module reset_case #(
    parameter string   NAME = "",
    parameter realtime START = 10ns,
    parameter bit      CLOCK_RUNS = 1'b1,
    parameter bit      CLOCK_HIGH = 1'b0,
    parameter bit      CMP_UNKNOWN = 1'b0
);

    localparam realtime HALF_PERIOD = 250ns;
    localparam realtime RESET_TIME = 2us;
    localparam realtime STOP_TIME = 1us;

    logic       clk = 1'bx;
    logic       clock_run = CLOCK_RUNS;
    logic       rst_n = 1'bx;
    logic       cmp_plant;
    logic       cmp;
    logic [5:0] code;
    logic       en;
    logic       done;
    logic       fault;
    real        iq_ma;

    int unknown = 0;
    bit finished = 1'b0;

    tiara_plant plant (
        .clk(clk), .code(code), .en(en), .ibias_ua(10.0), .iref_ua(100.0),
        .offset_mv(0.0), .iq_ma(iq_ma), .cmp(cmp_plant)
    );

    cal_sar dut (.clk(clk), .rst_n(rst_n), .cmp(cmp), .code(code), .en(en), .done(done), .fault(fault));

    assign cmp = CMP_UNKNOWN ? 1'bx : cmp_plant;

    // 2 MHz clock from START, held at its level while clock_run is low
    initial begin
        #(START);
        clk = CLOCK_HIGH;
        forever begin
            #(HALF_PERIOD);
            if (clock_run) clk = ~clk;
        end
    end

    task automatic sample(input string when);
        logic [8:0] value;
        int         count;

        value = {code, en, done, fault};
        count = 0;
        for (int i = 0; i < 9; i++)
            if (value[i] !== 1'b0 && value[i] !== 1'b1) count++;
        unknown += count;
        if (count == 0)
            $display("%-34s %-32s code %b en %b done %b fault %b", NAME, when, code, en, done, fault);
        else
            $display("%-34s %-32s code %b en %b done %b fault %b  FAIL %0d unknown",
                     NAME, when, code, en, done, fault, count);
    endtask

    initial begin
        #(START);
        rst_n = 1'b0;
        #1;
        sample("1 ns after RST_N falls");

        // Release on a falling CLK edge, or at once when CLK is stopped
        #(RESET_TIME);
        if (CLOCK_RUNS) @(negedge clk);
        sample("as RST_N rises");
        rst_n = 1'b1;
        #1;
        sample("1 ns after RST_N rises");

        // Start a stopped clock 1 us after the release
        if (!CLOCK_RUNS) begin
            #(STOP_TIME);
            sample("CLK stopped, 1 us after release");
            clock_run = 1'b1;
        end

        // Follow the search while CMP is known, else only its start, the one edge that ignores CMP
        for (int edge_count = 1; edge_count <= (CMP_UNKNOWN ? 1 : 9); edge_count++) begin
            @(posedge clk);
            #1;
            sample($sformatf("after rising edge %0d", edge_count));
        end

        finished = 1'b1;
    end

endmodule

module cal_sar_reset_tb;

    localparam realtime SPACING = 20us;

    reset_case #(.NAME("CLK running, CMP from plant"), .START(10ns + 0 * SPACING)) running ();
    reset_case #(.NAME("CLK stopped low, CMP from plant"), .START(10ns + 1 * SPACING),
                 .CLOCK_RUNS(1'b0)) stopped_low ();
    reset_case #(.NAME("CLK stopped high, CMP from plant"), .START(10ns + 2 * SPACING),
                 .CLOCK_RUNS(1'b0), .CLOCK_HIGH(1'b1)) stopped_high ();
    reset_case #(.NAME("CLK running, CMP unknown"), .START(10ns + 3 * SPACING),
                 .CMP_UNKNOWN(1'b1)) running_unknown ();
    reset_case #(.NAME("CLK stopped low, CMP unknown"), .START(10ns + 4 * SPACING),
                 .CLOCK_RUNS(1'b0), .CMP_UNKNOWN(1'b1)) stopped_low_unknown ();
    reset_case #(.NAME("CLK stopped high, CMP unknown"), .START(10ns + 5 * SPACING),
                 .CLOCK_RUNS(1'b0), .CLOCK_HIGH(1'b1), .CMP_UNKNOWN(1'b1)) stopped_high_unknown ();

    wire [5:0] finished = {
        running.finished, stopped_low.finished, stopped_high.finished,
        running_unknown.finished, stopped_low_unknown.finished, stopped_high_unknown.finished
    };

    // Count all nine output bits of a case that never ends, so that the figure is still printed
    initial begin
        int unknown;
        int unfinished;

        fork
            wait (&finished);
            #(7 * SPACING);
        join_any

        unfinished = 0;
        for (int i = 0; i < 6; i++)
            if (!finished[i]) unfinished++;
        if (unfinished) $display("FAIL %0d cases did not end", unfinished);

        unknown = running.unknown + stopped_low.unknown + stopped_high.unknown + running_unknown.unknown
                + stopped_low_unknown.unknown + stopped_high_unknown.unknown + 9 * unfinished;
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
