* Tiara-bias calibration with IBIAS 20% low
.include bench/calibration.inc
.param ibias_value=8u
.end
