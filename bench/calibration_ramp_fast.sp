* Tiara-bias calibration with the supplies ramped in 50 ns
.include bench/calibration.inc
.param ramp_time=50n
.end
