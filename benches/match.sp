* DITAN input match, S11 at the off-chip side of the 1 nF
* With a 1 V open-circuit source behind 50 ohm, the reflection is 2 v(ext) - 1.
vsrc src 0 dc 0 ac 1
rsrc src ext 50
.include benches/include/pin.spice
.include benches/include/awake.spice

.control
set num_threads=1
save ext
ac lin 200 50e6 860e6
let s11_db = db(2 * v(ext) - 1)
meas ac s11_max_db max s11_db
meas ac s11_500m_db find s11_db at=500e6
rusage time
.endc
.end
