* DITAN model, core alone: drain transfers from X, input admittance at X, noise at the summing nodes
* Each pair of drains is loaded by the input admittance of one buffer at 500 MHz, as a pi of
* capacitors and noiseless conductances.
vdd vdd 0 {vdd}
ven bias_en 0 {vdd}
venb bias_en_b 0 0
vfast fast 0 0
vfastb fast_b 0 {vdd}

* BIAS LINES
* Each line is its DC level behind the admittance that the bias run shows at 500 MHz, as a
* noiseless conductance and a capacitor, so the gate decoupling in the block is not shorted.
.subckt bias_line line dc_level=0 conductance=1 capacitance=0
vlevel level 0 {dc_level}
gline level line level line {conductance}
cline line 0 {capacitance}
.ends bias_line

* BUFFER INPUT ADMITTANCE
* The conductances sit behind 1 F so that they leave the drain levels alone, and they may be negative.
.subckt buffer_load in_a in_b
cshunt_a in_a 0 {shunt_c}
cshunt_b in_b 0 {shunt_c}
cseries in_a in_b {series_c}
cblock_a in_a real_a 1
cblock_b in_b real_b 1
gshunt_a real_a 0 real_a 0 {shunt_g}
gshunt_b real_b 0 real_b 0 {shunt_g}
gseries real_a real_b real_a real_b {series_g}
rhold_a real_a 0 1e12
rhold_b real_b 0 1e12
.ends buffer_load

* CORE WITH ITS OWN LINES AND LOADS
.subckt core_bench vdd x d_cgn d_cgp d_csn d_csp bias_en bias_en_b fast fast_b
xline_cgn vb_cgn bias_line dc_level={vb_cgn} conductance={g_cgn} capacitance={c_cgn}
xline_cgp vb_cgp bias_line dc_level={vb_cgp} conductance={g_cgp} capacitance={c_cgp}
xline_csn vb_csn bias_line dc_level={vb_csn} conductance={g_csn} capacitance={c_csn}
xline_csp vb_csp bias_line dc_level={vb_csp} conductance={g_csp} capacitance={c_csp}
xcore vdd 0 x d_cgn d_cgp d_csn d_csp vb_cgn vb_cgp vb_csn vb_csp bias_en bias_en_b fast fast_b ditan_core
xload_p d_cgn d_cgp buffer_load
xload_n d_csn d_csp buffer_load
.ends core_bench

* X DRIVEN DIRECTLY
* X keeps its own DC level behind the 1 F.
vx x_drive 0 dc 0 ac 1
cx x_drive x 1
xdirect vdd x d_cgn d_cgp d_csn d_csp bias_en bias_en_b fast fast_b core_bench

* X DRIVEN FROM THE 50 OHM SOURCE
* The summing node weighs the drains as the buffers do, so the core's correlated noise cancels here as at the output.
vsrc src 0 dc 0 ac 1
rsrc src ext 50
cext ext x_src 1n
cpad x_src 0 0.5p
xsourced vdd x_src s_cgn s_cgp s_csn s_csp bias_en bias_en_b fast fast_b core_bench
bsum sum 0 v = v(s_cgn) + {weight_b} * v(s_cgp) - v(s_csn) - {weight_b} * v(s_csp)

.control
set num_threads=1
op
let x_level = v(x)
let drain_cgn = v(d_cgn)
let drain_cgp = v(d_cgp)
let drain_csn = v(d_csn)
let drain_csp = v(d_csp)
let core_ma = -1000 * @vdd[i] / 2
echo "model_value x_level $&x_level"
echo "model_value drain_cgn $&drain_cgn"
echo "model_value drain_cgp $&drain_cgp"
echo "model_value drain_csn $&drain_csn"
echo "model_value drain_csp $&drain_csp"
echo "model_value core_ma $&core_ma"

* TRANSFERS AND ADMITTANCE AT 500 MHZ
ac lin 3 499e6 501e6
let cgn_re = real(v(d_cgn)[1])
let cgn_im = imag(v(d_cgn)[1])
let cgp_re = real(v(d_cgp)[1])
let cgp_im = imag(v(d_cgp)[1])
let csn_re = real(v(d_csn)[1])
let csn_im = imag(v(d_csn)[1])
let csp_re = real(v(d_csp)[1])
let csp_im = imag(v(d_csp)[1])
let yx_re = -real(i(vx)[1])
let yx_im = -imag(i(vx)[1])
echo "model_complex h_cgn $&cgn_re $&cgn_im"
echo "model_complex h_cgp $&cgp_re $&cgp_im"
echo "model_complex h_csn $&csn_re $&csn_im"
echo "model_complex h_csp $&csp_re $&csp_im"
echo "model_complex y_x $&yx_re $&yx_im"

* BAND AND LOW EDGE
ac lin 3 20e6 20.02e6
let cgn_mid_re = real(v(d_cgn)[1])
let cgn_mid_im = imag(v(d_cgn)[1])
let cgp_mid_re = real(v(d_cgp)[1])
let cgp_mid_im = imag(v(d_cgp)[1])
let csn_mid_re = real(v(d_csn)[1])
let csn_mid_im = imag(v(d_csn)[1])
let csp_mid_re = real(v(d_csp)[1])
let csp_mid_im = imag(v(d_csp)[1])
echo "model_complex h_cgn_mid $&cgn_mid_re $&cgn_mid_im"
echo "model_complex h_cgp_mid $&cgp_mid_re $&cgp_mid_im"
echo "model_complex h_csn_mid $&csn_mid_re $&csn_mid_im"
echo "model_complex h_csp_mid $&csp_mid_re $&csp_mid_im"
ac lin 3 1e6 1.002e6
let cgn_low_re = real(v(d_cgn)[1])
let cgn_low_im = imag(v(d_cgn)[1])
let cgp_low_re = real(v(d_cgp)[1])
let cgp_low_im = imag(v(d_cgp)[1])
let csn_low_re = real(v(d_csn)[1])
let csn_low_im = imag(v(d_csn)[1])
let csp_low_re = real(v(d_csp)[1])
let csp_low_im = imag(v(d_csp)[1])
echo "model_complex h_cgn_low $&cgn_low_re $&cgn_low_im"
echo "model_complex h_cgp_low $&cgp_low_re $&cgp_low_im"
echo "model_complex h_csn_low $&csn_low_re $&csn_low_im"
echo "model_complex h_csp_low $&csp_low_re $&csp_low_im"

* NOISE AT THE SUMMING NODE
* The source's own noise is taken out, and what it would give at 290 K is put back, as in the noise bench.
noise v(sum) vsrc lin 77 100e6 860e6 1
setplot previous
let source_gain_squared = (onoise_spectrum / inoise_spectrum)^2
let source_290 = 4 * 1.380649e-23 * 290 * 50 * source_gain_squared
let excess = (onoise_spectrum^2 - onoise_rsrc^2) / source_290
let excess_100m = excess[0]
let excess_500m = excess[40]
let excess_860m = excess[76]
echo "model_value core_excess_100m $&excess_100m"
echo "model_value core_excess_500m $&excess_500m"
echo "model_value core_excess_860m $&excess_860m"
rusage time
.endc
.end
