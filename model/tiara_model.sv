// Tiara-bias real-number model
//
// Calibration part: the output stage's quiescent current against the DAC code and IBIAS, and the
// sense comparator that compares it with IREF x Rref / Rsense. The parameters are the figures of
// block simulations at one corner. The model bench writes them as macros into tiara_params.svh and
// compiles with +define+TIARA_PARAMS; without that the typical set below stands.

`timescale 1ns / 1ps

`ifdef TIARA_PARAMS
`include "tiara_params.svh"
`endif

// Typical parameters (placeholders until the model bench records its tt set)
`ifndef TIARA_IQ0_MA
`define TIARA_IQ0_MA 6.1          // Iq at code 0 with the half step off, at IBIAS = 10 uA
`endif
`ifndef TIARA_IQ_LSB_MA
`define TIARA_IQ_LSB_MA 0.122     // Iq step of one code
`endif
`ifndef TIARA_IQ_CURVE_MA
`define TIARA_IQ_CURVE_MA 0.0     // second-order term of Iq against code, per code squared
`endif
`ifndef TIARA_CMP_TH_MA
`define TIARA_CMP_TH_MA 10.0      // comparator threshold in Iq at IREF = 100 uA, from a DC run
`endif
`ifndef TIARA_RSENSE_OHM
`define TIARA_RSENSE_OHM 12.0     // sense resistor, to refer an input offset to Iq
`endif
`ifndef TIARA_CMP_DELAY_NS
`define TIARA_CMP_DELAY_NS 5.0    // falling CLK edge to a valid decision at the CMP pin
`endif

// Iq = IBIAS / 10 uA x (Iq0 + lsb n + curve n^2), n = code + half / 2
// The DAC sums mirror units of IBIAS, so Iq scales with IBIAS; the half-step cell is off while EN is high.
module tiara_iq (
    input  logic [5:0] code,
    input  logic       en,
    input  real        ibias_ua,
    output real        iq_ma
);
    real n;
    assign n = real'(code) + (en ? 0.0 : 0.5);
    assign iq_ma = ibias_ua / 10.0 * (`TIARA_IQ0_MA + `TIARA_IQ_LSB_MA * n + `TIARA_IQ_CURVE_MA * n * n);
endmodule

// cmp = 1 when Iq Rsense + offset > IREF Rref, decided at the falling CLK edge while EN is high
// and held by the SR latch until the next decision.
module tiara_sense (
    input  logic clk,
    input  logic en,
    input  real  iq_ma,
    input  real  iref_ua,
    input  real  offset_mv,
    output logic cmp
);
    real threshold_ma;
    assign threshold_ma = `TIARA_CMP_TH_MA * iref_ua / 100.0 - offset_mv / `TIARA_RSENSE_OHM;

    initial cmp = 1'b0;
    always @(negedge clk)
        if (en) cmp <= #(`TIARA_CMP_DELAY_NS) (iq_ma > threshold_ma);
endmodule

// The calibration plant: DAC and mirror into the output stage, and the sense comparator
module tiara_plant (
    input  logic       clk,
    input  logic [5:0] code,
    input  logic       en,
    input  real        ibias_ua,
    input  real        iref_ua,
    input  real        offset_mv,
    output real        iq_ma,
    output logic       cmp
);
    tiara_iq    u_iq    (.code(code), .en(en), .ibias_ua(ibias_ua), .iq_ma(iq_ma));
    tiara_sense u_sense (.clk(clk), .en(en), .iq_ma(iq_ma), .iref_ua(iref_ua), .offset_mv(offset_mv), .cmp(cmp));
endmodule
