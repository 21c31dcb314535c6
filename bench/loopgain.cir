* Tiara-bias circuit of the loop-gain bench
* tools/loopgain.py includes it after the probed cells, tiara_bias, the board and the code drive.

* Device and board
xdut rfin rfout vcc vccpa vss vdd_logic ibias iref code5 code4 code3 code2 code1 code0 clk en cmp gain tiara_bias
xboard rfsrc rfin rfout rfload vcc vccpa vss vdd_logic ibias iref board lgnd={lgnd}

* Source and load
Rsource rfsrc 0 50
Rload rfload 0 50
