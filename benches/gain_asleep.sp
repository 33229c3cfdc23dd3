* DITAN gain with bias_en held low
vsrc src 0 dc 0 ac 1
rsrc src ext 50
.include benches/include/pin.spice
.include benches/include/asleep.spice

.control
set num_threads=1
save rf_in out_p out_n
ac lin 82 50e6 860e6
let gain_db = db((v(out_p) - v(out_n)) / v(rf_in))
meas ac sleep_gain_db max gain_db
rusage time
.endc
.end
