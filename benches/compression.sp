* DITAN input 1 dB compression at 500 MHz, transient power sweep
vsrc src 0 dc 0 sin(0 1m 500e6)
rsrc src ext 50
.include benches/include/pin.spice
.include benches/include/awake.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save out_p out_n
* Open-circuit source amplitudes from -30 to +4 dBm of available power, in 2 dB steps.
let level_dbm = -30
while level_dbm < 5
  let amplitude = sqrt(8 * 50 * 1e-3 * 10^(level_dbm / 10))
  alter @vsrc[sin] = [ 0 $&amplitude 500e6 ]
  * Steps of at most 50 ps give 40 points a tone period; at tt, 20 ps steps read the same compression point.
  tran 10p 40n 0 50p
  let output = v(out_p) - v(out_n)
  wrdata compression_{$&level_dbm}.txt output
  let level_dbm = level_dbm + 2
end
rusage time
.endc
.end
