// Calibration search reset test

`timescale 1ns / 1ps

// One power-up of cal_sar. Every input stays unknown until START, as before the logic supply is up.
module reset_case #(
    parameter string   NAME = "",
    parameter realtime START = 10ns,
    parameter bit      CLOCK_RUNS = 1'b1,
    parameter bit      CLOCK_HIGH = 1'b0,
    parameter bit      CMP_UNKNOWN = 1'b0,
    parameter bit      GAIN_UNKNOWN = 1'b0,
    parameter realtime RELEASE_SHIFT = 0ns
);

    localparam realtime HALF_PERIOD = 250ns;
    localparam realtime RESET_TIME = 2us;
    localparam realtime STOP_TIME = 1us;
    localparam int SEARCH_CYCLES = 8;

    logic       clk = 1'bx;
    logic       clock_run = CLOCK_RUNS;
    logic       rst_n = 1'bx;
    logic       cmp_plant;
    logic       cmp;
    logic       gain = 1'bx;
    logic [5:0] code;
    logic       en;
    logic       done;
    logic       fault;
    logic       gain_held;
    real        iq_ma;

    int unknown = 0;
    int edges = 0;
    bit finished = 1'b0;

    tiara_plant plant (
        .clk(clk), .code(code), .en(en), .ibias_ua(10.0), .iref_ua(100.0),
        .offset_mv(0.0), .iq_ma(iq_ma), .cmp(cmp_plant)
    );

    cal_sar dut (
        .clk(clk), .rst_n(rst_n), .cmp(cmp), .gain(gain), .code(code), .en(en), .done(done), .fault(fault),
        .gain_held(gain_held)
    );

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
        logic [9:0] value;
        int         count;

        value = {code, en, done, fault, gain_held};
        count = 0;
        for (int i = 0; i < 10; i++)
            if (value[i] !== 1'b0 && value[i] !== 1'b1) count++;
        unknown += count;
        if (count == 0)
            $display("%-40s %-32s code %b en %b done %b fault %b gain_held %b", NAME, when, code, en, done, fault,
                     gain_held);
        else
            $display("%-40s %-32s code %b en %b done %b fault %b gain_held %b  FAIL %0d unknown",
                     NAME, when, code, en, done, fault, gain_held, count);
    endtask

    // Count the rising edges after the release
    always @(posedge clk) if (rst_n === 1'b1) edges++;

    initial begin
        int last_edge;

        #(START);
        rst_n = 1'b0;
        if (!GAIN_UNKNOWN) gain = 1'b0;
        #1;
        sample("1 ns after RST_N falls");

        // Release RELEASE_SHIFT after a falling CLK edge, or at once when CLK is stopped
        #(RESET_TIME);
        if (CLOCK_RUNS) begin
            @(negedge clk);
            #(RELEASE_SHIFT);
        end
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

        // Follow the search while CMP is known, else the two edges that ignore it
        // With GAIN unknown, stop at DONE, because gain_held takes GAIN on the next edge.
        last_edge = CMP_UNKNOWN ? 2 : GAIN_UNKNOWN ? SEARCH_CYCLES : SEARCH_CYCLES + 2;
        while (edges < last_edge) begin
            @(posedge clk);
            #1;
            sample($sformatf("after rising edge %0d", edges));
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
    reset_case #(.NAME("CLK running, GAIN unknown"), .START(10ns + 6 * SPACING),
                 .GAIN_UNKNOWN(1'b1)) running_gain_unknown ();
    reset_case #(.NAME("CLK running, release 1 ps before a rise"), .START(10ns + 7 * SPACING),
                 .RELEASE_SHIFT(249.999ns)) release_before_rise ();
    reset_case #(.NAME("CLK running, release 1 ps after a rise"), .START(10ns + 8 * SPACING),
                 .RELEASE_SHIFT(250.001ns)) release_after_rise ();

    wire [8:0] finished = {
        running.finished, stopped_low.finished, stopped_high.finished,
        running_unknown.finished, stopped_low_unknown.finished, stopped_high_unknown.finished,
        running_gain_unknown.finished, release_before_rise.finished, release_after_rise.finished
    };

    // Count all ten output bits of a case that never ends, so that the figure is still printed
    initial begin
        int unknown;
        int unfinished;

        fork
            wait (&finished);
            #(10 * SPACING);
        join_any

        unfinished = 0;
        for (int i = 0; i < 9; i++)
            if (!finished[i]) unfinished++;
        if (unfinished) $display("FAIL %0d cases did not end", unfinished);

        unknown = running.unknown + stopped_low.unknown + stopped_high.unknown + running_unknown.unknown
                + stopped_low_unknown.unknown + stopped_high_unknown.unknown + running_gain_unknown.unknown
                + release_before_rise.unknown + release_after_rise.unknown + 10 * unfinished;
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
