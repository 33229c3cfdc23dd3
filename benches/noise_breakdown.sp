* DITAN noise figure split by device group, 100 to 860 MHz, source at 290 K
vsrc src 0 dc 0 ac 1
rsrc src ext 50
.include benches/include/pin.spice
.include benches/include/awake.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(out_p, out_n) vsrc lin 77 100e6 860e6 1
setplot noise1
wrdata noise_breakdown.txt all
rusage time
.endc
.end
