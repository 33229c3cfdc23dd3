* DITAN model, bias with its start-up alone: operating levels of the bias lines
* The gate lines carry no DC current in the core or the buffers, so they are left unloaded.
vdd vdd 0 {vdd}
ven bias_en 0 {vdd}
venb bias_en_b 0 0
vstart start 0 0
xbias vdd 0 bias_en bias_en_b kick vb_cgn vb_cgp vb_csn vb_csp vb_sf vb_tail ditan_bias
xstartup vdd 0 bias_en bias_en_b start kick ditan_startup

* LINE ADMITTANCE
* One line at a time carries 1 A of AC, so the admittance that each line shows the core and the buffers is -1 / v.
iac_cgn vb_cgn 0 dc 0 ac 0
iac_cgp vb_cgp 0 dc 0 ac 0
iac_csn vb_csn 0 dc 0 ac 0
iac_csp vb_csp 0 dc 0 ac 0
iac_sf vb_sf 0 dc 0 ac 0
iac_tail vb_tail 0 dc 0 ac 0

.control
set num_threads=1
op
let level_cgn = v(vb_cgn)
echo "model_value vb_cgn $&level_cgn"
let level_cgp = v(vb_cgp)
echo "model_value vb_cgp $&level_cgp"
let level_csn = v(vb_csn)
echo "model_value vb_csn $&level_csn"
let level_csp = v(vb_csp)
echo "model_value vb_csp $&level_csp"
let level_sf = v(vb_sf)
echo "model_value vb_sf $&level_sf"
let level_tail = v(vb_tail)
echo "model_value vb_tail $&level_tail"
let bias_ma = -1000 * @vdd[i]
echo "model_value bias_ma $&bias_ma"

alter @iac_cgn[acmag] = 1
ac lin 3 499e6 501e6
let y_re = real(-1 / v(vb_cgn)[1])
let y_im = imag(-1 / v(vb_cgn)[1])
echo "model_complex y_cgn $&y_re $&y_im"
alter @iac_cgn[acmag] = 0

alter @iac_cgp[acmag] = 1
ac lin 3 499e6 501e6
let y_re = real(-1 / v(vb_cgp)[1])
let y_im = imag(-1 / v(vb_cgp)[1])
echo "model_complex y_cgp $&y_re $&y_im"
alter @iac_cgp[acmag] = 0

alter @iac_csn[acmag] = 1
ac lin 3 499e6 501e6
let y_re = real(-1 / v(vb_csn)[1])
let y_im = imag(-1 / v(vb_csn)[1])
echo "model_complex y_csn $&y_re $&y_im"
alter @iac_csn[acmag] = 0

alter @iac_csp[acmag] = 1
ac lin 3 499e6 501e6
let y_re = real(-1 / v(vb_csp)[1])
let y_im = imag(-1 / v(vb_csp)[1])
echo "model_complex y_csp $&y_re $&y_im"
alter @iac_csp[acmag] = 0

alter @iac_sf[acmag] = 1
ac lin 3 499e6 501e6
let y_re = real(-1 / v(vb_sf)[1])
let y_im = imag(-1 / v(vb_sf)[1])
echo "model_complex y_sf $&y_re $&y_im"
alter @iac_sf[acmag] = 0

alter @iac_tail[acmag] = 1
ac lin 3 499e6 501e6
let y_re = real(-1 / v(vb_tail)[1])
let y_im = imag(-1 / v(vb_tail)[1])
echo "model_complex y_tail $&y_re $&y_im"
alter @iac_tail[acmag] = 0
rusage time
.endc
.end
