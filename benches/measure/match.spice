.control
set num_threads=1
save ext
ac lin 200 50e6 860e6
let s11_db = db(2 * v(ext) - 1)
meas ac s11_max_db max s11_db
meas ac s11_500m_db find s11_db at=500e6

* CURVE FOR THE DATASHEET
set wr_singlescale
set wr_vecnames
wrdata match_curve.txt s11_db
rusage time
.endc
