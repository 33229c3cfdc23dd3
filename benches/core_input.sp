* DITAN core alone: capacitance at rf_in asleep
* Every control and bias net sits at its sleep level, as the bias block leaves it.
xcore vdd 0 rf_in d_cgn d_cgp d_csn d_csp vb_cgn vb_cgp vb_csn vb_csp bias_en bias_en_b fast fast_b ditan_core
vdd vdd 0 {vdd}
vrf rf_in 0 dc {vdd - 0.5} ac 1
rvb_cgn vdd vb_cgn 1k
rvb_cgp vdd vb_cgp 1k
rvb_csn 0 vb_csn 1k
rvb_csp vdd vb_csp 1k
rbias_en 0 bias_en 1k
rbias_en_b vdd bias_en_b 1k
rfast 0 fast 1k
rfast_b vdd fast_b 1k

.control
set num_threads=1
save i(vrf)
ac lin 1 500e6 500e6
let cin = -imag(i(vrf)) / (2 * pi * 500e6)
let cin_pf = cin * 1e12
echo "cin_pf = $&cin_pf"
rusage time
.endc
.end
