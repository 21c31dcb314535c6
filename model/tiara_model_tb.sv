// Tiara-bias model testbench

`timescale 1ns / 1ps

// Calibrates the plant with cal_sar, then sweeps the drive through the chain and prints P1dB.
// Plusargs: ibias_ua, iref_ua, offset_mv, first_dbm, last_dbm, step_db, curve to print every step,
// and calibration to stop after the search. The Iq error is taken against IREF x 100.
module tiara_model_tb;
    logic       clk = 1'b1;
    logic       rst_n = 1'b0;
    logic       cmp;
    logic [5:0] code;
    logic       en;
    logic       done;
    logic       fault;
    real        ibias_ua = 10.0;
    real        iref_ua = 100.0;
    real        offset_mv = 0.0;
    real        iq_ma;

    cal_sar     u_sar   (.clk(clk), .rst_n(rst_n), .cmp(cmp), .gain(1'b1), .code(code), .en(en), .done(done),
                         .fault(fault), .gain_held());
    tiara_plant u_plant (.clk(clk), .code(code), .en(en), .ibias_ua(ibias_ua), .iref_ua(iref_ua),
                         .offset_mv(offset_mv), .iq_ma(iq_ma), .cmp(cmp));

    // 2 MHz calibration clock
    always #250 clk = ~clk;

    real pin_dbm = -40.0;
    real pout_dbm, gain_db, driver_db, output_db, mean_ma, gain_step_db;
    tiara_chain u_chain (.pin_dbm(pin_dbm), .ibias_ua(ibias_ua), .iq_ma(iq_ma), .pout_dbm(pout_dbm), .gain_db(gain_db),
                         .driver_compression_db(driver_db), .output_compression_db(output_db), .mean_ma(mean_ma),
                         .gain_step_db(gain_step_db));

    real first_dbm = -30.0;
    real last_dbm = 0.0;
    real step_db = 0.05;
    real gain_ss, gain_before, pin_before, pout_before, share, ip1db, op1db;
    bit  found;
    real run_ua [0:`TIARA_DRIVER_CASES-1] = `TIARA_DRIVER_IBIAS_UA;

    initial begin
        void'($value$plusargs("ibias_ua=%f", ibias_ua));
        void'($value$plusargs("iref_ua=%f", iref_ua));
        void'($value$plusargs("offset_mv=%f", offset_mv));
        void'($value$plusargs("first_dbm=%f", first_dbm));
        void'($value$plusargs("last_dbm=%f", last_dbm));
        void'($value$plusargs("step_db=%f", step_db));

        // Refuse an IBIAS outside the block runs, because the driver's tables stop there
        if (ibias_ua < run_ua[0] - 1.0e-9 || ibias_ua > run_ua[`TIARA_DRIVER_CASES-1] + 1.0e-9)
            $fatal(1, "the model has block runs from %.3g to %.3g uA of IBIAS, not at %.4g uA",
                   run_ua[0], run_ua[`TIARA_DRIVER_CASES-1], ibias_ua);

        // Release reset on a falling CLK edge, as the calibration bench does
        #1250 rst_n = 1'b1;
        fork
            wait (done);
            #20000;
        join_any
        if (!done) begin
            $fatal(1, "the search did not finish");
        end
        #1;
        $display("model: calibrated at code %0d, Iq %.4f mA, fault %0d", code, iq_ma, fault);
        $display("code = %0d", code);
        $display("iq_ma = %.5f", iq_ma);
        $display("iq_error_pct = %.4f", 100.0 * (iq_ma / (iref_ua * 0.1) - 1.0));
        $display("fault = %0d", fault);
        if ($test$plusargs("calibration"))
            $finish;

        // Sweep the drive and find where the gain first falls 1 dB below its small-signal value
        pin_dbm = first_dbm;
        #1;
        gain_ss = gain_db;
        found = 0;
        if ($test$plusargs("curve"))
            $display("amam pin_dbm pout_dbm gain_db driver_db output_db mean_ma");
        while (pin_dbm <= last_dbm + 1.0e-9) begin
            if ($test$plusargs("curve"))
                $display("amam %.3f %.4f %.4f %.4f %.4f %.4f", pin_dbm, pout_dbm, gain_db, driver_db, output_db, mean_ma);
            if (!found && gain_db <= gain_ss - 1.0 && pin_dbm > first_dbm) begin
                share = (gain_before - (gain_ss - 1.0)) / (gain_before - gain_db);
                ip1db = pin_before + share * (pin_dbm - pin_before);
                op1db = pout_before + share * (pout_dbm - pout_before);
                found = 1;
            end
            gain_before = gain_db;
            pin_before = pin_dbm;
            pout_before = pout_dbm;
            pin_dbm = pin_dbm + step_db;
            #1;
        end
        if (!found) begin
            $fatal(1, "the gain never falls 1 dB below %.3f dB up to %.1f dBm", gain_ss, last_dbm);
        end

        // Read each stage's compression at the P1dB drive
        pin_dbm = ip1db;
        #1;
        $display("gain_db = %.4f", gain_ss);
        $display("gain_step_db = %.4f", gain_step_db);
        $display("ip1db_dbm = %.4f", ip1db);
        $display("op1db_dbm = %.4f", op1db);
        $display("driver_compression_db = %.4f", driver_db);
        $display("output_compression_db = %.4f", output_db);
        $display("mean_ma = %.4f", mean_ma);
        $finish;
    end
endmodule
