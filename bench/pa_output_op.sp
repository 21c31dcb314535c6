* Tiara-bias pa_output DC currents at the calibrated code

.include spice/tiara_bias.spice
.include bench/board.spice

* Device and board
xdut rfin rfout vcc vccpa vss vdd_logic ibias iref code5 code4 code3 code2 code1 code0 clk en cmp gain tiara_bias
xboard rfsrc rfin rfout rfload vcc vccpa vss vdd_logic ibias iref board lgnd={lgnd}

* Logic levels through 1 kohm
.include bench/code_drive.inc

* Source and load
Rsource rfsrc 0 50
Rload rfload 0 50

.control
set num_threads=1
save v(iref) v(vccpa) v(level) v.xboard.viq#branch
set failed = 0

* Find the calibrated code
.include bench/trim_search.inc

* Operating point at the calibrated code
* The extraction keeps the schematic's names for every npn13G2 of pa_output (XQ1 to XQ8 by their labelled
* base nets b1 to b8), so each path's current is read from the device currents and Kirchhoff's law.
op

* Common-emitter cells and their cascodes
let ic = vector(8)
let ic[0] = @q.xdut.xoutput.xq1.qnpn13g2[ic]
let ic[1] = @q.xdut.xoutput.xq2.qnpn13g2[ic]
let ic[2] = @q.xdut.xoutput.xq3.qnpn13g2[ic]
let ic[3] = @q.xdut.xoutput.xq4.qnpn13g2[ic]
let ic[4] = @q.xdut.xoutput.xq5.qnpn13g2[ic]
let ic[5] = @q.xdut.xoutput.xq6.qnpn13g2[ic]
let ic[6] = @q.xdut.xoutput.xq7.qnpn13g2[ic]
let ic[7] = @q.xdut.xoutput.xq8.qnpn13g2[ic]
let ib = vector(8)
let ib[0] = @q.xdut.xoutput.xq1.qnpn13g2[ib]
let ib[1] = @q.xdut.xoutput.xq2.qnpn13g2[ib]
let ib[2] = @q.xdut.xoutput.xq3.qnpn13g2[ib]
let ib[3] = @q.xdut.xoutput.xq4.qnpn13g2[ib]
let ib[4] = @q.xdut.xoutput.xq5.qnpn13g2[ib]
let ib[5] = @q.xdut.xoutput.xq6.qnpn13g2[ib]
let ib[6] = @q.xdut.xoutput.xq7.qnpn13g2[ib]
let ib[7] = @q.xdut.xoutput.xq8.qnpn13g2[ib]
let icasc = vector(8)
let icasc[0] = @q.xdut.xoutput.xqc1.qnpn13g2[ic]
let icasc[1] = @q.xdut.xoutput.xqc2.qnpn13g2[ic]
let icasc[2] = @q.xdut.xoutput.xqc3.qnpn13g2[ic]
let icasc[3] = @q.xdut.xoutput.xqc4.qnpn13g2[ic]
let icasc[4] = @q.xdut.xoutput.xqc5.qnpn13g2[ic]
let icasc[5] = @q.xdut.xoutput.xqc6.qnpn13g2[ic]
let icasc[6] = @q.xdut.xoutput.xqc7.qnpn13g2[ic]
let icasc[7] = @q.xdut.xoutput.xqc8.qnpn13g2[ic]
let ibcasc = vector(8)
let ibcasc[0] = @q.xdut.xoutput.xqc1.qnpn13g2[ib]
let ibcasc[1] = @q.xdut.xoutput.xqc2.qnpn13g2[ib]
let ibcasc[2] = @q.xdut.xoutput.xqc3.qnpn13g2[ib]
let ibcasc[3] = @q.xdut.xoutput.xqc4.qnpn13g2[ib]
let ibcasc[4] = @q.xdut.xoutput.xqc5.qnpn13g2[ib]
let ibcasc[5] = @q.xdut.xoutput.xqc6.qnpn13g2[ib]
let ibcasc[6] = @q.xdut.xoutput.xqc7.qnpn13g2[ib]
let ibcasc[7] = @q.xdut.xoutput.xqc8.qnpn13g2[ib]
let ie = ic + ib
let icasc_ma = 1000*icasc
let ic_ma = 1000*ic
let ie_ma = 1000*ie

* Print each cell's collector, emitter (its emitter resistor) and cascode collector
let collector1_ma = ic_ma[0]
let emitter1_ma = ie_ma[0]
let cascode1_ma = icasc_ma[0]
echo "collector1_ma = $&collector1_ma"
echo "emitter1_ma = $&emitter1_ma"
echo "cascode1_ma = $&cascode1_ma"
let collector2_ma = ic_ma[1]
let emitter2_ma = ie_ma[1]
let cascode2_ma = icasc_ma[1]
echo "collector2_ma = $&collector2_ma"
echo "emitter2_ma = $&emitter2_ma"
echo "cascode2_ma = $&cascode2_ma"
let collector3_ma = ic_ma[2]
let emitter3_ma = ie_ma[2]
let cascode3_ma = icasc_ma[2]
echo "collector3_ma = $&collector3_ma"
echo "emitter3_ma = $&emitter3_ma"
echo "cascode3_ma = $&cascode3_ma"
let collector4_ma = ic_ma[3]
let emitter4_ma = ie_ma[3]
let cascode4_ma = icasc_ma[3]
echo "collector4_ma = $&collector4_ma"
echo "emitter4_ma = $&emitter4_ma"
echo "cascode4_ma = $&cascode4_ma"
let collector5_ma = ic_ma[4]
let emitter5_ma = ie_ma[4]
let cascode5_ma = icasc_ma[4]
echo "collector5_ma = $&collector5_ma"
echo "emitter5_ma = $&emitter5_ma"
echo "cascode5_ma = $&cascode5_ma"
let collector6_ma = ic_ma[5]
let emitter6_ma = ie_ma[5]
let cascode6_ma = icasc_ma[5]
echo "collector6_ma = $&collector6_ma"
echo "emitter6_ma = $&emitter6_ma"
echo "cascode6_ma = $&cascode6_ma"
let collector7_ma = ic_ma[6]
let emitter7_ma = ie_ma[6]
let cascode7_ma = icasc_ma[6]
echo "collector7_ma = $&collector7_ma"
echo "emitter7_ma = $&emitter7_ma"
echo "cascode7_ma = $&cascode7_ma"
let collector8_ma = ic_ma[7]
let emitter8_ma = ie_ma[7]
let cascode8_ma = icasc_ma[7]
echo "collector8_ma = $&collector8_ma"
echo "emitter8_ma = $&emitter8_ma"
echo "cascode8_ma = $&cascode8_ma"

* Spread of the eight collector currents
let ic_mean = mean(ic)
let ic_spread_pct = 100*(vecmax(ic) - vecmin(ic))/ic_mean
let ic_mean_ma = 1000*ic_mean
echo "collector_mean_ma = $&ic_mean_ma"
echo "collector_spread_pct = $&ic_spread_pct"

* OUT bar, the sum of the cascode collectors, against the board's Iq ammeter
let out_ma = 1000*8*mean(icasc)
let iq_ma = 1000*i(v.xboard.viq)
echo "out_ma = $&out_ma"
echo "iq_ma = $&iq_ma"

* Follower, divider and pull-down
* The divider current is the upper diode's emitter current, and the top resistor also feeds the follower's base.
let follower_ic = @q.xdut.xoutput.xqf.qnpn13g2[ic]
let follower_ib = @q.xdut.xoutput.xqf.qnpn13g2[ib]
let follower_ie = follower_ic + follower_ib
let divider_ie = @q.xdut.xoutput.xqd1.qnpn13g2[ic] + @q.xdut.xoutput.xqd1.qnpn13g2[ib]
let divider_low_ie = @q.xdut.xoutput.xqd2.qnpn13g2[ic] + @q.xdut.xoutput.xqd2.qnpn13g2[ib]
let divider_top = divider_ie + follower_ib
let pulldown = follower_ie - 8*mean(ibcasc)
let follower_ic_ma = 1000*follower_ic
let follower_ie_ma = 1000*follower_ie
let divider_top_ma = 1000*divider_top
let divider_ma = 1000*divider_low_ie
let pulldown_ma = 1000*pulldown
let cascode_base_ua = 1e6*8*mean(ibcasc)
echo "follower_collector_ma = $&follower_ic_ma"
echo "follower_emitter_ma = $&follower_ie_ma"
echo "divider_top_ma = $&divider_top_ma"
echo "divider_ma = $&divider_ma"
echo "pulldown_ma = $&pulldown_ma"
echo "cascode_base_ua = $&cascode_base_ua"

* Supply and ground totals, and the bias return apart from the emitters
let vcc_ma = follower_ic_ma + divider_top_ma
let emitters_ma = 8*mean(ie_ma)
let bias_return_ma = divider_ma + pulldown_ma
let vss_ma = emitters_ma + bias_return_ma
let vbias_ua = 1e6*8*mean(ib)
echo "vcc_ma = $&vcc_ma"
echo "emitters_ma = $&emitters_ma"
echo "bias_return_ma = $&bias_return_ma"
echo "vss_ma = $&vss_ma"
echo "vbias_ua = $&vbias_ua"

if $failed > 0
  echo "error: pa_output operating point failed"
  quit 1
end
quit 0
.endc

.end
