* PA driver DC currents at the calibrated code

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
save v(iref) v(vccpa) v(level) v(xdut.drive) v(xdut.pbias) v(xdut.xdriver.damp) v(xdut.xdriver.base) v(xdut.xdriver.emit)
save v(xdut.xdriver.emit_mid)
set failed = 0

* Find the calibrated code
.include bench/trim_search.inc

* Operating point at the calibrated code
op

* Read the HBT and the DAC's PBIAS sink, then split the paths by KCL
* The extracted core renumbers its resistors and PMOS fingers, so XRB, XRDMP and XMP1 are read through the
* nets they join: the MIMs at OUT and base carry no DC, so XRB carries the base current and XRDMP the sum.
let ic = @q.xdut.xdriver.xq1.qnpn13g2[ic]
let ib = @q.xdut.xdriver.xq1.qnpn13g2[ib]
let leg = @n.xdut.xdac.xmdrv.nsg13_hv_nmos[ids]
let collector_ma = 1000*ic
let collector_cell_ma = collector_ma/4
let xrb_ma = 1000*ib
let damp_ma = collector_ma + xrb_ma
let emitter_ma = collector_ma + xrb_ma
let emitter_cell_ma = emitter_ma/4
let pbias_ma = 1000*leg
let vcc_ma = damp_ma + pbias_ma
let vss_ma = emitter_ma
let xrdmp_drop_v = v(xdut.xdriver.damp) - v(xdut.drive)
let xrdmp_ohm = xrdmp_drop_v/(damp_ma/1000)
let vce_v = v(xdut.drive) - v(xdut.xdriver.emit)
echo "collector_ma = $&collector_ma"
echo "collector_cell_ma = $&collector_cell_ma"
echo "emitter_ma = $&emitter_ma"
echo "emitter_cell_ma = $&emitter_cell_ma"
echo "xrb_ma = $&xrb_ma"
echo "damp_ma = $&damp_ma"
echo "pbias_ma = $&pbias_ma"
echo "vcc_ma = $&vcc_ma"
echo "vss_ma = $&vss_ma"
echo "xrdmp_drop_v = $&xrdmp_drop_v"
echo "xrdmp_ohm = $&xrdmp_ohm"
echo "vce_v = $&vce_v"

* Fail a reading far from the design currents
if collector_ma < 3 | collector_ma > 9 | pbias_ma < 0.005 | pbias_ma > 0.02
  echo "error: driver currents far from their 6 mA and 10 uA"
  set failed = 1
end

if $failed > 0
  echo "error: driver operating point bench failed"
  quit 1
end
quit 0
.endc

.end
