// Tiara-bias real-number model

`timescale 1ns / 1ps

// The model bench writes its block figures as macros into tiara_params.svh and compiles with
// -DTIARA_PARAMS. Without that the defaults below stand.
`ifdef TIARA_PARAMS
`include "tiara_params.svh"
`endif

// Defaults: tiara_params.svh of the 27 C run of `make model-records` (tt) on commit 01f3b4f
`ifndef TIARA_IQ0_MA
`define TIARA_IQ0_MA 5.36243              // Iq at code 0 with the half step off, at IBIAS = 10 uA
`endif
`ifndef TIARA_IQ_LSB_MA
`define TIARA_IQ_LSB_MA 0.141022          // Iq step of one code
`endif
`ifndef TIARA_IQ_CURVE_MA
`define TIARA_IQ_CURVE_MA 3.32609e-05     // second-order term of Iq against DAC units, per unit squared
`endif
`ifndef TIARA_IQ_BASE_UNITS
`define TIARA_IQ_BASE_UNITS 46.7000       // DAC units that are on at code 0, so IBIAS scales them with the code
`endif
`ifndef TIARA_IQ_HALF_UNITS
`define TIARA_IQ_HALF_UNITS 0.4900        // DAC units of the half-step cell, which is on while EN is low
`endif
`ifndef TIARA_CMP_TH_MA
`define TIARA_CMP_TH_MA 10                // comparator threshold in Iq at IREF = 100 uA, from a DC run
`endif
`ifndef TIARA_RSENSE_OHM
`define TIARA_RSENSE_OHM 11.9789          // sense resistor, to refer an input offset to Iq
`endif
`ifndef TIARA_CMP_DELAY_NS
`define TIARA_CMP_DELAY_NS 4.632          // falling CLK edge to a valid decision at the CMP pin, from a transient
`endif
`ifndef TIARA_DRIVER_CASES
`define TIARA_DRIVER_CASES 3              // number of IBIAS values with a driver run
`endif
`ifndef TIARA_DRIVER_IBIAS_UA
`define TIARA_DRIVER_IBIAS_UA '{8.000, 10.000, 12.000}
`endif
`ifndef TIARA_DRIVER_GAIN
`define TIARA_DRIVER_GAIN '{0.958988, 0.977913, 0.981974}    // DRIVE against VSS over the source EMF at 2.4 GHz
`endif
`ifndef TIARA_DRIVER_GAIN_LOW
`define TIARA_DRIVER_GAIN_LOW '{0.295163, 0.301704, 0.304234}    // the same with GAIN low
`endif
`ifndef TIARA_DRIVER_POINTS
`define TIARA_DRIVER_POINTS 7
`endif
`ifndef TIARA_DRIVER_PIN_DBM
`define TIARA_DRIVER_PIN_DBM '{-26.000, -16.000, -12.000, -10.000, -8.000, -6.000, -4.000}
`endif
`ifndef TIARA_DRIVER_COMPRESSION_DB
`define TIARA_DRIVER_COMPRESSION_DB '{'{0.00000, 0.06407, 0.19402, 0.35193, 0.67960, 1.39152, 2.66775}, '{0.00000, 0.04375, 0.13123, 0.23243, 0.41753, 0.79130, 1.68809}, '{0.00000, 0.03441, 0.10335, 0.18206, 0.31671, 0.55520, 1.15254}}
`endif
`ifndef TIARA_OUT_GM_MS
`define TIARA_OUT_GM_MS 65.568            // collector current over IN against VSS at 2.4 GHz
`endif
`ifndef TIARA_OUT_IQ_MA
`define TIARA_OUT_IQ_MA 9.97072           // Iq at which the transconductance and degeneration were taken
`endif
`ifndef TIARA_OUT_DEGENERATION
`define TIARA_OUT_DEGENERATION 1.96251    // emitter degeneration over Vt / Iq, fitted at 2.4 GHz
`endif
`ifndef TIARA_LOAD_OHM
`define TIARA_LOAD_OHM 96.2029            // magnitude of the collector load at 2.4 GHz
`endif
`ifndef TIARA_TRANSFER_OHM
`define TIARA_TRANSFER_OHM 63.5509        // load voltage over collector current at 2.4 GHz
`endif
`ifndef TIARA_COLLECTOR_V
`define TIARA_COLLECTOR_V 3.1289          // collector voltage at Iq
`endif
`ifndef TIARA_KNEE_V
`define TIARA_KNEE_V 0.843407             // collector voltage where the stage current falls by 10% near its peak
`endif

// Iq = Iq0 + lsb s + curve s^2, with s = (IBIAS / 10 uA) (base + n) - base and n = code, plus the
// half-step cell's units while EN is low. The DAC sums mirror units of IBIAS, so IBIAS scales the
// base cell with the code.
module tiara_iq (
    input  logic [5:0] code,
    input  logic       en,
    input  real        ibias_ua,
    output real        iq_ma
);
    real n;
    real s;
    assign n = real'(code) + (en ? 0.0 : `TIARA_IQ_HALF_UNITS);
    assign s = ibias_ua / 10.0 * (`TIARA_IQ_BASE_UNITS + n) - `TIARA_IQ_BASE_UNITS;
    assign iq_ma = `TIARA_IQ0_MA + `TIARA_IQ_LSB_MA * s + `TIARA_IQ_CURVE_MA * s * s;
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

// Driver: drive = gain x EMF x 10^(-c / 20), with its own compression c from the stepped-drive tables
// EMF is the peak open-circuit voltage of a 50 ohm source whose available power is pin. The gain and
// the tables are taken at a few IBIAS values and interpolated linearly between them. The driver stops
// the simulation at an IBIAS outside them, because it has no block run there.
module tiara_driver (
    input  real pin_dbm,
    input  real ibias_ua,
    output real drive_v,
    output real compression_db,
    output real step_db
);
    localparam int CASES = `TIARA_DRIVER_CASES;
    localparam int POINTS = `TIARA_DRIVER_POINTS;
    real case_ua   [0:CASES-1] = `TIARA_DRIVER_IBIAS_UA;
    real case_gain [0:CASES-1] = `TIARA_DRIVER_GAIN;
    real case_low  [0:CASES-1] = `TIARA_DRIVER_GAIN_LOW;
    real table_dbm [0:POINTS-1] = `TIARA_DRIVER_PIN_DBM;
    real table_db  [0:CASES-1][0:POINTS-1] = `TIARA_DRIVER_COMPRESSION_DB;

    // Interpolate in drive power, because the compression grows with the square of the amplitude
    function automatic real compression(input int index, input real dbm);
        real power, below, above;
        int k;
        power = 10.0 ** (dbm / 10.0);
        if (dbm <= table_dbm[0])
            return table_db[index][0] * power / 10.0 ** (table_dbm[0] / 10.0);
        k = 1;
        while (k < POINTS - 1 && dbm > table_dbm[k])
            k = k + 1;
        below = 10.0 ** (table_dbm[k-1] / 10.0);
        above = 10.0 ** (table_dbm[k] / 10.0);
        return table_db[index][k-1] + (table_db[index][k] - table_db[index][k-1]) * (power - below) / (above - below);
    endfunction

    real emf_v, share, gain;
    int low;
    always @(pin_dbm or ibias_ua) begin
        if (ibias_ua < case_ua[0] - 1.0e-9 || ibias_ua > case_ua[CASES-1] + 1.0e-9)
            $fatal(1, "the driver has block runs from %.3g to %.3g uA of IBIAS, not at %.4g uA",
                   case_ua[0], case_ua[CASES-1], ibias_ua);
        low = 0;
        while (low < CASES - 2 && ibias_ua > case_ua[low+1])
            low = low + 1;
        share = (ibias_ua - case_ua[low]) / (case_ua[low+1] - case_ua[low]);
        gain = case_gain[low] + share * (case_gain[low+1] - case_gain[low]);
        step_db = 20.0 * $log10(gain / (case_low[low] + share * (case_low[low+1] - case_low[low])));
        compression_db = compression(low, pin_dbm) + share * (compression(low + 1, pin_dbm) - compression(low, pin_dbm));
        emf_v = 2.0 * $sqrt(2.0 * 50.0 * 1.0e-3 * 10.0 ** (pin_dbm / 10.0));
        drive_v = gain * emf_v * 10.0 ** (-compression_db / 20.0);
    end
endmodule

// Output stage: a degenerated class-A stage whose collector current clips at zero and at the knee
// Each phase solves ln(y) + m (y - 1) = (1 + m) (x / Iq) cos(theta) for y = i / Iq, where x = gm drive
// is the small-signal current swing and m the degeneration over Vt / Iq, with the base held at its
// bias. The collector load then stops the current where the collector reaches the knee.
module tiara_output (
    input  real drive_v,
    input  real iq_ma,
    output real pout_dbm,
    output real compression_db,
    output real mean_ma,
    output real swing_v
);
    localparam int PHASES = 128;
    localparam real PI = 3.14159265358979;

    // Solve for ln(y) by Newton steps, which converge from the small-signal guess
    function automatic real log_current(input real drive, input real m);
        real s, step;
        s = drive / (1.0 + m);
        for (int k = 0; k < 60; k++) begin
            step = (s + m * ($exp(s) - 1.0) - drive) / (1.0 + m * $exp(s));
            s = s - step;
            if (step < 1.0e-12 && step > -1.0e-12)
                break;
        end
        return s;
    endfunction

    real m, gm_ms, swing_ma, top, theta, y, fundamental, mean, i1_ma;
    always @(drive_v or iq_ma) begin
        // Degeneration grows with Iq, and gm with Iq over (1 + m)
        m = `TIARA_OUT_DEGENERATION * iq_ma / `TIARA_OUT_IQ_MA;
        gm_ms = `TIARA_OUT_GM_MS * (iq_ma / `TIARA_OUT_IQ_MA) * (1.0 + `TIARA_OUT_DEGENERATION) / (1.0 + m);
        swing_ma = gm_ms * drive_v;
        top = 1.0 + (`TIARA_COLLECTOR_V - `TIARA_KNEE_V) / (`TIARA_LOAD_OHM * iq_ma * 1.0e-3);

        // Current over one period, and its mean and fundamental
        fundamental = 0.0;
        mean = 0.0;
        for (int k = 0; k < PHASES; k++) begin
            theta = 2.0 * PI * k / PHASES;
            y = $exp(log_current((1.0 + m) * swing_ma / iq_ma * $cos(theta), m));
            if (y > top)
                y = top;
            mean = mean + y / PHASES;
            fundamental = fundamental + 2.0 * y * $cos(theta) / PHASES;
        end
        i1_ma = iq_ma * fundamental;
        mean_ma = iq_ma * mean;
        swing_v = `TIARA_LOAD_OHM * i1_ma * 1.0e-3;
        compression_db = (swing_ma > 0.0) ? 20.0 * $log10(swing_ma / i1_ma) : 0.0;
        pout_dbm = 10.0 * $log10((`TIARA_TRANSFER_OHM * i1_ma * 1.0e-3) ** 2 / (2.0 * 50.0) / 1.0e-3);
    end
endmodule

// The RF chain from the available source power to the power into 50 ohm
module tiara_chain (
    input  real pin_dbm,
    input  real ibias_ua,
    input  real iq_ma,
    output real pout_dbm,
    output real gain_db,
    output real driver_compression_db,
    output real output_compression_db,
    output real mean_ma,
    output real gain_step_db
);
    real drive_v;
    real swing_v;

    // Only the driver switches its gain, so the chain's small-signal step is the driver's
    tiara_driver u_driver (.pin_dbm(pin_dbm), .ibias_ua(ibias_ua), .drive_v(drive_v),
                           .compression_db(driver_compression_db), .step_db(gain_step_db));
    tiara_output u_output (.drive_v(drive_v), .iq_ma(iq_ma), .pout_dbm(pout_dbm),
                           .compression_db(output_compression_db), .mean_ma(mean_ma), .swing_v(swing_v));
    assign gain_db = pout_dbm - pin_dbm;
endmodule
