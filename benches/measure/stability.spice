* PORTS
vport1 ext 0 dc 0 ac 1 portnum 1 z0 50

* DIFFERENTIAL PORT
* An ideal 1:1 balun that exists only in the bench, with DC blocks so that it leaves the output levels alone.
* The 1 Gohm gives the balun's floating side a DC path, or the operating point is singular.
vport2 p2 0 dc 0 ac 0 portnum 2 z0 50
ebalun sec_p sec_x p2 0 1
vsense sec_x sec_n 0
fbalun p2 0 vsense -1
cblock_p sec_p out_p 1u
cblock_n sec_n out_n 1u
rfloat sec_n 0 1g

.control
set num_threads=1
sp dec 50 10e6 6e9
let delta = S_1_1 * S_2_2 - S_1_2 * S_2_1
let s11_conj = real(S_1_1) - j(imag(S_1_1))
let mu = (1 - mag(S_1_1)^2) / (mag(S_2_2 - delta * s11_conj) + mag(S_1_2 * S_2_1))
meas sp mu_min min mu
rusage time
.endc
