.control
set num_threads=1
save rf_in out_p out_n
ac lin 82 50e6 860e6
let gain_db = db((v(out_p) - v(out_n)) / v(rf_in))
meas ac gain_min_db min gain_db
meas ac gain_max_db max gain_db
meas ac gain_500m_db find gain_db at=500e6

* CURVE FOR THE DATASHEET
set wr_singlescale
set wr_vecnames
wrdata gain_curve.txt gain_db
rusage time
.endc
