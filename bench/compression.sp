* Tiara-bias stepped-drive compression

.include spice/tiara_bias.spice
.include bench/board.spice
.include bench/compression_drive.inc

* Device and board
xdut rfin rfout vcc vccpa vss vdd_logic ibias iref code5 code4 code3 code2 code1 code0 clk en cmp gain tiara_bias
xboard rfsrc rfin rfout rfload vcc vccpa vss vdd_logic ibias iref board lgnd={lgnd}

* Logic levels through 1 kohm
.include bench/code_drive.inc

* Drive through 50 ohm, envelope from the schedule
* At GAIN low the drive is 7 dB above the schedule, so the same steps bracket P1dB in both modes.
* The offset goes into the data file for the post script.
.param f0=2.4e9
.param drive_offset_db = {gain > 0.5 ? 0 : 7}
Bdrive emf 0 V = v(env)*pwr(10, drive_offset_db/20)*sin(2*pi*f0*time)
Rsource emf rfsrc 50
Voffset drive_offset 0 DC {drive_offset_db}

* Load at the board port: 50 ohm, a 3:1 mismatch with load = 1 to 4 (16.7, 150, 30 + j40, 30 - j40 ohm), or the
* inductive phase at 2:1, 2.5:1 and 1.5:1 with load = 5 to 7 (40 + j30, 34.5 + j36.2, 46.2 + j19.2 ohm)
* The reactance of the complex loads is exact at f0 only, as an antenna's would be near its band.
.param load = 0
Rload rfload load_x {load == 1 ? 16.67 : load == 2 ? 150 : load == 3 ? 30 : load == 4 ? 30 : load == 5 ? 40 : load == 6 ? 34.48 : load == 7 ? 46.15 : 50}
.if (load == 3)
Lload load_x 0 {40/(6.2831853*f0)}
.elseif (load == 4)
Cload load_x 0 {1/(6.2831853*f0*40)}
.elseif (load == 5)
Lload load_x 0 {30/(6.2831853*f0)}
.elseif (load == 6)
Lload load_x 0 {36.21/(6.2831853*f0)}
.elseif (load == 7)
Lload load_x 0 {19.23/(6.2831853*f0)}
.else
Vload load_x 0 DC 0
.endif

* The step is fixed to resolve the second harmonic over every carrier period.
.tran 4p {t_stop} 0 4p

* Carry the stop time into the control section
Vstop stop_time 0 DC {t_stop}

.control
set num_threads=1
save v(stop_time) v(drive_offset) v(iref) v(vccpa) v(level) v(rfload) v(rfout) v(vss) v(vcc) v(vdd_logic) v.xboard.viq#branch v.xboard.vicc#branch v.xboard.vilogic#branch
save v(xdut.drive) v(xdut.xdriver.emit) v(xdut.xoutput.vcasc) @q.xdut.xdriver.xq1.qnpn13g2[ic]
save v(xdut.xoutput.c1) v(xdut.xoutput.e1) v(xdut.xoutput.c2) v(xdut.xoutput.e2) v(xdut.xoutput.c3) v(xdut.xoutput.e3) v(xdut.xoutput.c4) v(xdut.xoutput.e4) v(xdut.xoutput.c5) v(xdut.xoutput.e5) v(xdut.xoutput.c6) v(xdut.xoutput.e6) v(xdut.xoutput.c7) v(xdut.xoutput.e7) v(xdut.xoutput.c8) v(xdut.xoutput.e8)
set failed = 0

* Find the calibrated code
.include bench/trim_search.inc

* Stepped-drive transient at the calibrated code
* The op plot is left behind by the run, so the stop time is kept in a variable.
let stop_value = v(stop_time)
set stop_wanted = "$&stop_value"
run
if length(time) < 2
  echo "error: transient did not run"
  quit 1
end
let stop_reached = time[length(time) - 1]
if stop_reached < 0.999*$stop_wanted
  echo "error: transient stopped at $&stop_reached s of $stop_wanted s"
  quit 1
end

* Collect the vectors for the post script
* Every cascode shares OUT and VCASC, so the eight Vcb traces are equal.
let v_load = v(rfload)
let drive_offset_db = v(drive_offset)
let p_supply = v(vcc)*i(v.xboard.vicc) + v(vdd_logic)*i(v.xboard.vilogic)
let i_output = i(v.xboard.viq)
let i_driver = @q.xdut.xdriver.xq1.qnpn13g2[ic]
let v_drive = v(xdut.drive) - v(vss)
let vce_driver = v(xdut.drive) - v(xdut.xdriver.emit)
let vce_output1 = v(xdut.xoutput.c1) - v(xdut.xoutput.e1)
let vce_output2 = v(xdut.xoutput.c2) - v(xdut.xoutput.e2)
let vce_output3 = v(xdut.xoutput.c3) - v(xdut.xoutput.e3)
let vce_output4 = v(xdut.xoutput.c4) - v(xdut.xoutput.e4)
let vce_output5 = v(xdut.xoutput.c5) - v(xdut.xoutput.e5)
let vce_output6 = v(xdut.xoutput.c6) - v(xdut.xoutput.e6)
let vce_output7 = v(xdut.xoutput.c7) - v(xdut.xoutput.e7)
let vce_output8 = v(xdut.xoutput.c8) - v(xdut.xoutput.e8)
let vcb_cascode1 = v(rfout) - v(xdut.xoutput.vcasc)
let vcb_cascode2 = v(rfout) - v(xdut.xoutput.vcasc)
let vcb_cascode3 = v(rfout) - v(xdut.xoutput.vcasc)
let vcb_cascode4 = v(rfout) - v(xdut.xoutput.vcasc)
let vcb_cascode5 = v(rfout) - v(xdut.xoutput.vcasc)
let vcb_cascode6 = v(rfout) - v(xdut.xoutput.vcasc)
let vcb_cascode7 = v(rfout) - v(xdut.xoutput.vcasc)
let vcb_cascode8 = v(rfout) - v(xdut.xoutput.vcasc)
set wr_singlescale
set wr_vecnames
wrdata compression.dat v_load drive_offset_db p_supply i_output i_driver v_drive vce_driver vce_output1 vce_output2 vce_output3 vce_output4 vce_output5 vce_output6 vce_output7 vce_output8 vcb_cascode1 vcb_cascode2 vcb_cascode3 vcb_cascode4 vcb_cascode5 vcb_cascode6 vcb_cascode7 vcb_cascode8
echo "compression.dat written"
quit 0
.endc

.end
