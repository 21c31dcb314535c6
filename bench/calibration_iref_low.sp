* Tiara-bias calibration with IREF 10% low
.include bench/calibration.inc
.param iref_value=90u
.end
