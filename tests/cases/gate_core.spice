* ditan_core and ditan_buffer cut down to one or two fingers a device
.subckt ditan_core vdd vss rf_in d_cgn d_cgp d_csn d_csp vb_cgn vb_cgp gate_csn gate_csp
X0 d_csn gate_csn vss vss sky130_fd_pr__nfet_01v8_lvt ad=1.5 pd=10.3 as=1.5 ps=10.3 w=10 l=0.18
X1 vss gate_csn d_csn vss sky130_fd_pr__nfet_01v8_lvt ad=1.5 pd=10.3 as=1.5 ps=10.3 w=10 l=0.18
X2 d_cgn vb_cgn rf_in rf_in sky130_fd_pr__nfet_01v8_lvt ad=1.5 pd=10.3 as=1.5 ps=10.3 w=10 l=0.18
X3 rf_in vb_cgp d_cgp rf_in sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.35
X4 vdd gate_csp d_csp vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.29
+ as=1.45 ps=10.29 w=10 l=0.25
X5 copy_csn gate_csn vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.3 pd=2.6 as=0.3 ps=2.6 w=2 l=0.18
X6 d_csn gate_csn vss vss sky130_fd_pr__nfet_01v8 ad=1.5 pd=10.3 as=1.5 ps=10.3 w=10 l=0.15
X7 d_csp rail_csp vss sky130_fd_pr__res_high_po_2p85 l=18.3
Cw0 gate_csn vss 1e-15
.ends ditan_core

.subckt ditan_buffer vdd vss in_a in_b out vb_sf fast
xfollow vdd gate out out sky130_fd_pr__nfet_01v8_lvt w=200 l=0.15 nf=20 ad=58 as=58 pd=211.6 ps=211.6 $ follower
xfast_n vb_sf fast gate vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
.ends ditan_buffer
