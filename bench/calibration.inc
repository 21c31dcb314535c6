* Calibration testbench body

.include spice/tiara_bias.spice
.include bench/board.spice

.param iref_value=100u
.param ibias_value=10u
.param ramp_time=0.5u
.param tone_dbm=-25
.param f0=2.4e9
.param t_release=0.8u
.param t_read=4.75u
.param tone_periods=20
.param tone_emf={2*sqrt(2*50*1e-3*pwr(10, tone_dbm/10))}
.param gain_level=1
.csparam logic_level={vdd_logic}
.csparam release_time={t_release}
.csparam iref_level={iref_value}
* The target is IREF x Rref / Rsense, with Rref and Rsense 100 to 1 by construction. With IREF open it stays at 10 mA.
.csparam iq_target={iref_value > 0 ? 100*iref_value : 10m}

* IP and board
xdut RFIN RFOUT VCC VCCPA VSS VDD_LOGIC IBIAS IREF
+ code5 code4 code3 code2 code1 code0 CLK en CMP gain_held tiara_bias
xboard RFSRC RFIN RFOUT RFLOAD VCC VCCPA VSS VDD_LOGIC IBIAS IREF board ramp=1 iref={iref_value} lgnd={lgnd}
+ ibias={ibias_value} tramp={ramp_time}

* RF source and load
* The tone starts once Iq has been read, so the search runs without drive.
* Start it 2 ns after the falling CLK edge at t_read. With both at the same instant, one mismatch sample
* stopped there with a too-small timestep.
Vtone tone_emf 0 DC 0 SIN(0 {tone_emf} {f0} {t_read+2n} 0)
Rsource tone_emf RFSRC 50
Rload RFLOAD 0 50

* Clock and reset
* CLK rises on every half microsecond. RST_N rises 0.2 us before the rising edge at 1 us, the first
* edge of its synchroniser, so EN rises at 1.5 us and the first decision is strobed at 1.75 us.
Vclk clk_source 0 PULSE(0 {vdd_logic} 0 1n 1n 249n 500n)
Rclk clk_source CLK 100
Vrst rst_source 0 PWL(0 0 {t_release} 0 {t_release+1n} {vdd_logic})
Rrst rst_source RST_N 100
Crst RST_N VSS 10f

* Gain step, high for gain_level=1 and low for gain_level=0
Vgain gain_source 0 {gain_level*vdd_logic}
Rgain gain_source GAIN 100

* Calibration logic
* d_cosim takes cal_sar's inputs and then its outputs in their order of declaration.
Ain [CLK RST_N CMP GAIN] [clk_d rst_n_d cmp_d gain_d] logic_input
.model logic_input adc_bridge in_low={vdd_logic/2} in_high={vdd_logic/2} rise_delay=20p fall_delay=20p
Asar [clk_d rst_n_d cmp_d gain_d] [code5_d code4_d code3_d code2_d code1_d code0_d en_d done_d fault_d gain_held_d]
+ cal_sar_cosim
.model cal_sar_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/cal_sar.vvp"]

* Register outputs into the kit's buffers
Aout [code5_d code4_d code3_d code2_d code1_d code0_d en_d done_d fault_d gain_held_d]
+ [code5_q code4_q code3_q code2_q code1_q code0_q en_q done_q fault_q gain_held_q] logic_output
.model logic_output dac_bridge out_low=0 out_high={vdd_logic} out_undef={vdd_logic/2} t_rise=100p t_fall=100p
xbuf5 code5 code5_q VDD_LOGIC VSS sg13g2_buf_1
xbuf4 code4 code4_q VDD_LOGIC VSS sg13g2_buf_1
xbuf3 code3 code3_q VDD_LOGIC VSS sg13g2_buf_1
xbuf2 code2 code2_q VDD_LOGIC VSS sg13g2_buf_1
xbuf1 code1 code1_q VDD_LOGIC VSS sg13g2_buf_1
xbuf0 code0 code0_q VDD_LOGIC VSS sg13g2_buf_1
xbufen en en_q VDD_LOGIC VSS sg13g2_buf_1
xbufdone DONE done_q VDD_LOGIC VSS sg13g2_buf_1
xbuffault FAULT fault_q VDD_LOGIC VSS sg13g2_buf_1
xbufgain gain_held gain_held_q VDD_LOGIC VSS sg13g2_buf_1

* Output pin loads
cdone DONE 0 50f
cfault FAULT 0 50f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
save CLK DONE FAULT code5 code4 code3 code2 code1 code0 RFLOAD IREF v.xboard.viq#branch

* Cap the step at 0.5 ns, and let truncation control refine the clock edges and the tone
tran 0.1n 4.760333u 0 0.5n

let half = logic_level/2
let iq = i(v.xboard.viq)
let done_value = v(done) gt half

* Read Iq before and after the search
meas tran iq_before avg iq from=1.40u to=1.45u
meas tran iq_after avg iq from=4.70u to=4.75u
meas tran v_iref avg v(iref) from=4.70u to=4.75u

* Read the outcome just before the tone
meas tran done_level find v(done) at=4.74u
meas tran fault_level find v(fault) at=4.74u
let code = 0
let weight = 32
foreach bit code5 code4 code3 code2 code1 code0
  meas tran bit_level find v($bit) at=4.74u
  let code = code + weight*(bit_level gt half)
  let weight = weight/2
end

* Count the clock edges of the search
meas tran t_first_edge when v(clk)=$&half rise=1 from=$&release_time
meas tran t_done when v(done)=$&half rise=1 from=$&release_time
let search_cycles = floor((t_done - t_first_edge)/500n + 1e-3) + 1

* Print the figures
let done = done_level gt half
let fault = fault_level gt half
let iq_error_pct = (iq_after/iq_target - 1)*100
let iq_error_before_pct = (iq_before/iq_target - 1)*100
let iq_target_ma = 1000*iq_target
let i_rref_ua = (iref_level + v_iref/300e6)*1e6
print done fault code search_cycles
print iq_error_pct iq_error_before_pct i_rref_ua iq_target_ma

* Keep the tone for the post script, and the search trace for the datasheet
let v_load = v(rfload)
wrdata calibration.dat v_load
let code_value = 32*(v(code5) gt half) + 16*(v(code4) gt half) + 8*(v(code3) gt half) + 4*(v(code2) gt half) + 2*(v(code1) gt half) + (v(code0) gt half)
wrdata calibration_trace.dat code_value iq done_value
.endc
