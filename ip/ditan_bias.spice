.subckt ditan_bias vdd vss bias_en bias_en_b kick vb_cgn vb_cgp vb_csn vb_csp vb_sf vb_tail

* REFERENCE
xmn_diode kick kick vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=10 ad=2.9 as=2.9 pd=15.8 ps=15.8 $ 5 uA a finger
xmn_degen pgate kick rb vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=40 ad=11.6 as=11.6 pd=63.2 ps=63.2 $ K = 4
xrb rb vss vss sky130_fd_pr__res_high_po w=1.41 l=7.05 $ R_B
xmp_diode pgate pgate vdd_sw vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=10 ad=11.6 as=11.6 pd=45.8 ps=45.8 $ LVT for source headroom at 1.62 V
xmp_mirror kick pgate vdd_sw vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=10 ad=11.6 as=11.6 pd=45.8 ps=45.8
cw_kick kick vss 10f $ wire estimate
cw_pgate pgate vss 20f $ wire estimate
cw_rb rb vss 2f $ wire estimate

* REFERENCE POWER-DOWN
* The LVT mirror sources sit on a switched rail because at Vsg = 0 they leak about 0.1 uA
* each when hot, which the standard-Vt switch cuts to a few nA.
xmp_rail vdd_sw bias_en_b vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=22.32 ps=22.32 $ about 10 mV drop at 0.4 mA
cw_vdd_sw vdd_sw vss 20f $ wire estimate
xmp_pgate_off pgate bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
xmn_kick_off kick bias_en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58

* CG REPLICA
* The top resistor drops only about 75 mV, so vb_cgn can sit close to vdd at ss and -40 C,
* where the two CG gate-source voltages take all but about 0.1 V of the supply.
xr_cgtop vdd cgn_raw vss sky130_fd_pr__res_high_po w=1.41 l=5.3
xmn_cgrep cgn_raw cgn_raw cg_mid cg_mid sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=3.58 ps=3.58 $ CG nMOS / 20, body to source as in the core
xmp_cgrep cgp_raw cgp_raw cg_mid cg_mid sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=1 ad=1.74 as=1.74 pd=6.58 ps=6.58 $ CG pMOS / 20
xmp_sinkref sink_gate pgate vdd_sw vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=2.32 as=2.32 pd=9.16 ps=9.16 $ 10 uA
xmn_sinkref sink_gate sink_gate vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=5.8 as=5.8 pd=22.32 ps=22.32 $ low current density
xmn_cgsink cgp_raw sink_gate vss vss sky130_fd_pr__nfet_01v8 w=100 l=0.5 nf=20 ad=29 as=29 pd=111.6 ps=111.6 $ moderate inversion, saturated down to about 0.1 V
cw_cgn_raw cgn_raw vss 5f $ wire estimate
cw_cg_mid cg_mid vss 5f $ wire estimate
cw_cgp_raw cgp_raw vss 5f $ wire estimate
xmn_sink_off sink_gate bias_en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
cw_sink_gate sink_gate vss 5f $ wire estimate

* CS NMOS REPLICA
* A resistor level shift between drain and gate lifts the replica drain toward the CS drain
* level. An MOS shift was tried first and left no headroom at ss and -40 C.
xmp_csnsrc csn_drain pgate vdd_sw vdd sky130_fd_pr__pfet_01v8_lvt w=44 l=1 nf=11 ad=12.76 as=12.76 pd=50.38 ps=50.38 $ 55 uA
xmn_csnrep csn_drain csn_raw vss vss sky130_fd_pr__nfet_01v8 w=2.84 l=0.15 nf=1 ad=0.82 as=0.82 pd=3.42 ps=3.42 $ CS nMOS / 50, widened for the narrow finger
xr_csnshift csn_drain csn_raw vss sky130_fd_pr__res_high_po w=0.35 l=85 $ 0.4 V at 5 uA
xmn_csnsink csn_raw kick vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58 $ 5 uA
cw_csn_drain csn_drain vss 5f $ wire estimate
cw_csn_raw csn_raw vss 5f $ wire estimate

* CS PMOS REPLICA
xmn_cspsink csp_drain kick vss vss sky130_fd_pr__nfet_01v8 w=11 l=1 nf=11 ad=3.19 as=3.19 pd=17.38 ps=17.38 $ 55 uA
xmp_csprep csp_drain csp_raw vdd vdd sky130_fd_pr__pfet_01v8 w=7.3 l=0.15 nf=1 ad=2.12 as=2.12 pd=7.88 ps=7.88 $ CS pMOS / 50, widened for the narrow finger
xr_cspshift csp_raw csp_drain vss sky130_fd_pr__res_high_po w=0.35 l=85 $ 0.4 V at 5 uA
xmp_cspsrc csp_raw pgate vdd_sw vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=4.58 ps=4.58 $ 5 uA
cw_csp_drain csp_drain vss 5f $ wire estimate
cw_csp_raw csp_raw vss 5f $ wire estimate

* TAIL REPLICA
xmp_tailsrc tail_raw pgate vdd_sw vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=1 nf=9 ad=10.44 as=10.44 pd=41.22 ps=41.22 $ 45 uA
xmn_tailrep tail_raw tail_raw tail_src vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58 $ tail / 40
xr_taildeg tail_src vss vss sky130_fd_pr__res_high_po w=1.41 l=16 $ degeneration x 40
cw_tail_raw tail_raw vss 5f $ wire estimate
cw_tail_src tail_src vss 2f $ wire estimate

* FOLLOWER GATE LEVEL
* vb_sf is one follower gate-source voltage above an IR drop that sets the output level.
xmp_sfsrc sf_raw pgate vdd_sw vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=5 ad=5.8 as=5.8 pd=22.9 ps=22.9 $ 25 uA
xmn_sfrep sf_raw sf_raw sf_low sf_low sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 nf=1 ad=0.44 as=0.44 pd=2.08 ps=2.08 $ follower / 80
xr_sflow sf_low vss vss sky130_fd_pr__res_high_po w=0.35 l=26 $ output level near 0.65 V
cw_sf_raw sf_raw vss 5f $ wire estimate
cw_sf_low sf_low vss 2f $ wire estimate

* OUTPUT FILTERS
xrf_cgn cgn_raw vb_cgn vss sky130_fd_pr__res_high_po w=0.35 l=10
xcf_cgn vb_cgn vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xrf_cgp cgp_raw vb_cgp vss sky130_fd_pr__res_high_po w=0.35 l=10
xcf_cgp vb_cgp vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xrf_csn csn_raw vb_csn vss sky130_fd_pr__res_high_po w=0.35 l=10
xcf_csn vb_csn vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xrf_csp csp_raw vb_csp vss sky130_fd_pr__res_high_po w=0.35 l=10
xcf_csp vb_csp vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xrf_sf sf_raw vb_sf vss sky130_fd_pr__res_high_po w=0.35 l=10
xcf_sf vb_sf vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xrf_tail tail_raw vb_tail vss sky130_fd_pr__res_high_po w=0.35 l=10
xcf_tail vb_tail vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* OUTPUT POWER-DOWN
xmp_cgp_off vb_cgp bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
xmp_csp_off vb_csp bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
xmn_csn_off vb_csn bias_en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
xmn_sf_off vb_sf bias_en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
xmn_tail_off vb_tail bias_en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58

.ends ditan_bias
