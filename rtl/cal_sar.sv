// Bias calibration search

`timescale 1ns / 1ps

module cal_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    input  logic       gain,
    output logic [5:0] code,
    output logic       en,
    output logic       done,
    output logic       fault,
    output logic       gain_held
);

    logic [1:0] release_sync;
    logic       run;
    logic [5:0] trial;
    logic [5:0] kept;
    logic [1:0] gain_sync;

    // Synchronise the reset release
    // RST_N clears both stages at once but leaves them on a CLK edge, so every other flop is
    // released together by run, just after a rising edge, and the flow times that release.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) release_sync <= 2'b00;
        else        release_sync <= {release_sync[0], 1'b1};
    end

    assign run = release_sync[1];

    // Search from the release until DONE
    // EN rises with run, on the edge that presents the first trial, so no cycle is spent on a start.
    assign en = run && !done;

    // Clear the bit under trial when Iq is above target
    assign kept = cmp ? (code & ~trial) : code;

    always_ff @(posedge clk or negedge run) begin
        if (!run) begin
            code  <= 6'b100000;
            trial <= 6'b100000;
            done  <= 1'b0;
            fault <= 1'b0;
        end else if (!done) begin
            if (trial == 6'b000000) begin
                // Restart a search that has lost its bit under trial
                code  <= 6'b100000;
                trial <= 6'b100000;
            end else if (trial[0]) begin
                // Decide bit 0 and hold the result
                code  <= kept;
                trial <= 6'b000000;
                done  <= 1'b1;
                fault <= (kept == 6'd0) || (kept == 6'd63);
            end else begin
                // Set the next lower bit as the new trial
                code  <= kept | (trial >> 1);
                trial <= trial >> 1;
            end
        end
    end

    // Synchronise GAIN and pass it on only once the search has ended
    // DONE is low on the edge that raises EN and on every edge of the search, so no search sees a gain step.
    always_ff @(posedge clk or negedge run) begin
        if (!run) begin
            gain_sync <= 2'b11;
            gain_held <= 1'b1;
        end else begin
            gain_sync <= {gain_sync[0], gain};
            if (done) gain_held <= gain_sync[1];
        end
    end

endmodule
