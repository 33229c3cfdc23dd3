* DITAN model, whole ditan_analog on transistors: gain at 500 MHz, S11 and NF beside the model
vsrc src 0 dc 0 ac 1
rsrc src ext 50
.include benches/include/pin.spice
.include benches/include/awake.spice

.control
set num_threads=1
ac lin 3 499e6 501e6
let gain_500m = db((v(out_p)[1] - v(out_n)[1]) / v(rf_in)[1])
let s11_500m = db(2 * v(ext)[1] - 1)
echo "model_value gain_500m_db $&gain_500m"
echo "model_value s11_500m_db $&s11_500m"

* MATCH
ac lin 200 50e6 860e6
let s11 = db(2 * v(ext) - 1)
let s11_max = vecmax(s11)
echo "model_value s11_max_db $&s11_max"

* NOISE
* The source resistor's noise is recomputed at 290 K from the voltage gain, as in the noise bench.
noise v(out_p, out_n) vsrc lin 77 100e6 860e6 1
setplot previous
let gain_squared = (onoise_spectrum / inoise_spectrum)^2
let source_290 = 4 * 1.380649e-23 * 290 * 50 * gain_squared
let nf = 10 * log10((onoise_spectrum^2 - onoise_rsrc^2 + source_290) / source_290)
let nf_100m = nf[0]
let nf_500m = nf[40]
let nf_860m = nf[76]
echo "model_value nf_100m_db $&nf_100m"
echo "model_value nf_500m_db $&nf_500m"
echo "model_value nf_860m_db $&nf_860m"
rusage time
.endc
.end
