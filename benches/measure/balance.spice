.control
set num_threads=1
save out_p out_n
ac lin 3 499e6 501e6
let imbalance = abs(db(v(out_p)) - db(v(out_n)))
let phase_error = abs(180 - abs(180 / pi * (ph(v(out_p)) - ph(v(out_n)))))
meas ac imbalance_db find imbalance at=500e6
meas ac phase_error_deg find phase_error at=500e6
rusage time
.endc
