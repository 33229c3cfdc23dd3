* DITAN model, buffer alone: gain from each summing input, input admittance, output noise
* Each copy drives one summing input with 1 V AC and holds
* the other at AC ground, so the pair gives the gains and the input admittance matrix.
vdd vdd 0 {vdd}
ven bias_en 0 {vdd}
venb bias_en_b 0 0
vfast fast 0 0
vfastb fast_b 0 {vdd}

* BIAS LINES
* Each line is its DC level behind the admittance that the bias run shows at 500 MHz, as a
* noiseless conductance and a capacitor, so the decoupling in the bias is kept.
.subckt bias_line line dc_level=0 conductance=1 capacitance=0
vlevel level 0 {dc_level}
gline level line level line {conductance}
cline line 0 {capacitance}
.ends bias_line

* BUFFER WITH ITS OWN LINES AND LOAD
.subckt buffer_bench vdd in_a in_b out bias_en bias_en_b fast fast_b
xline_sf vb_sf bias_line dc_level={vb_sf} conductance={g_sf} capacitance={c_sf}
xline_tail vb_tail bias_line dc_level={vb_tail} conductance={g_tail} capacitance={c_tail}
xbuf vdd 0 in_a in_b out vb_sf vb_tail bias_en bias_en_b fast fast_b ditan_buffer
cload out 0 1p
.ends buffer_bench

* DRIVEN AT INPUT A
va_a in_a_a 0 dc {vdd / 2} ac 1
vb_a in_b_a 0 dc {vdd / 2} ac 0
xbench_a vdd in_a_a in_b_a out_a bias_en bias_en_b fast fast_b buffer_bench

* DRIVEN AT INPUT B
va_b in_a_b 0 dc {vdd / 2} ac 0
vb_b in_b_b 0 dc {vdd / 2} ac 1
xbench_b vdd in_a_b in_b_b out_b bias_en bias_en_b fast fast_b buffer_bench

.control
set num_threads=1
op
let out_level = v(out_a)
let buffer_ma = -1000 * @vdd[i]
echo "model_value out_level $&out_level"
echo "model_value buffer_ma $&buffer_ma"

* GAINS AND INPUT ADMITTANCE AT 500 MHZ
ac lin 3 499e6 501e6
let gain_a_re = real(v(out_a)[1])
let gain_a_im = imag(v(out_a)[1])
let gain_b_re = real(v(out_b)[1])
let gain_b_im = imag(v(out_b)[1])
let y_aa_re = -real(i(va_a)[1])
let y_aa_im = -imag(i(va_a)[1])
let y_ab_re = -real(i(va_b)[1])
let y_ab_im = -imag(i(va_b)[1])
echo "model_complex gain_a $&gain_a_re $&gain_a_im"
echo "model_complex gain_b $&gain_b_re $&gain_b_im"
echo "model_complex y_aa $&y_aa_re $&y_aa_im"
echo "model_complex y_ab $&y_ab_re $&y_ab_im"

* BAND AND LOW EDGE
ac lin 3 20e6 20.02e6
let mid_re = real(v(out_a)[1])
let mid_im = imag(v(out_a)[1])
echo "model_complex gain_a_mid $&mid_re $&mid_im"
ac lin 3 1e6 1.002e6
let low_re = real(v(out_a)[1])
let low_im = imag(v(out_a)[1])
echo "model_complex gain_a_low $&low_re $&low_im"

* OUTPUT NOISE
noise v(out_a) va_a lin 77 100e6 860e6 1
setplot previous
let noise_100m = onoise_spectrum[0]^2
let noise_500m = onoise_spectrum[40]^2
let noise_860m = onoise_spectrum[76]^2
echo "model_value buffer_noise_100m $&noise_100m"
echo "model_value buffer_noise_500m $&noise_500m"
echo "model_value buffer_noise_860m $&noise_860m"
rusage time
.endc
.end
