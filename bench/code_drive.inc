* Code and logic levels for the trim search

Vcode5 code5_drv 0 DC 0
Vcode4 code4_drv 0 DC 0
Vcode3 code3_drv 0 DC 0
Vcode2 code2_drv 0 DC 0
Vcode1 code1_drv 0 DC 0
Vcode0 code0_drv 0 DC 0
Rcode5 code5_drv code5 1k
Rcode4 code4_drv code4 1k
Rcode3 code3_drv code3 1k
Rcode2 code2_drv code2 1k
Rcode1 code1_drv code1 1k
Rcode0 code0_drv code0 1k
Vclk clk_drv 0 DC {vdd_logic}
Rclk clk_drv clk 1k
* EN low as after DONE, raised by the trim search while it runs
Ven en_drv 0 DC 0
Ren en_drv en 1k
Vlevel level 0 DC {vdd_logic}
* GAIN high as for the specification's rows, low with gain = 0
* A transient can pull it low from gain_low_from to gain_low_to, with 1 ns edges.
.param gain = 1
.param gain_low_from = 1
.param gain_low_to = 2
Vgain gain_drv 0 DC {gain*vdd_logic} PWL(0 {gain*vdd_logic} {gain_low_from} {gain*vdd_logic} {gain_low_from+1n} 0
+ {gain_low_to} 0 {gain_low_to+1n} {gain*vdd_logic})
Rgain gain_drv gain 1k
