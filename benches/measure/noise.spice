.control
set num_threads=1
noise v(out_p, out_n) vsrc lin 77 100e6 860e6 1
setplot noise1

* SOURCE AT 290 K
* The source resistor's noise is recomputed at 290 K from the voltage gain, because the run is at the corner's temperature.
let gain_squared = (onoise_spectrum / inoise_spectrum)^2
let source_290 = 4 * 1.380649e-23 * 290 * 50 * gain_squared
let nf_db = 10 * log10((onoise_spectrum^2 - onoise_rsrc^2 + source_290) / source_290)
let nf_max_db = vecmax(nf_db)
let nf_low_db = nf_db[0]
let nf_high_db = nf_db[length(nf_db) - 1]
echo "nf_max_db = $&nf_max_db"
echo "nf_100m_db = $&nf_low_db"
echo "nf_860m_db = $&nf_high_db"

* CURVE FOR THE DATASHEET
set wr_singlescale
set wr_vecnames
wrdata noise_curve.txt nf_db
rusage time
.endc
