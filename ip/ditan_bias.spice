.subckt ditan_bias vdd vss bias_en bias_en_b kick vb_cgn vb_cgp vb_csn vb_csp vb_sf vb_tail

* REFERENCE
xmn_diode kick kick vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=10 ad=2.9 as=2.9 pd=15.8 ps=15.8 $ 5 uA a finger
xmn_degen pgate kick rb vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=40 ad=11.6 as=11.6 pd=63.2 ps=63.2 $ K = 4
xrb rb vss vss sky130_fd_pr__res_high_po w=1.41 l=7.05 $ R_B
xmp_diode pgate pgate vdd_sw vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=10 ad=11.6 as=11.6 pd=45.8 ps=45.8 $ LVT for source headroom at 1.62 V
xmp_mirror kick pgate vdd_sw vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=10 ad=11.6 as=11.6 pd=45.8 ps=45.8 $ matches xmp_diode, so both branches carry the same current
cw_kick kick vss 10f $ wire estimate
cw_pgate pgate vss 20f $ wire estimate
cw_rb rb vss 2f $ wire estimate

* REFERENCE POWER-DOWN
* The LVT mirror sources sit on a switched rail because at Vsg = 0 they leak about 0.1 uA
* each when hot, which the standard-Vt switch cuts to a few nA.
xmp_rail vdd_sw bias_en_b vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=0.15 nf=24 ad=34.8 as=34.8 pd=133.92 ps=133.92 $ about 10 mV drop at 0.4 mA
cw_vdd_sw vdd_sw vss 20f $ wire estimate
xmp_pgate_off pgate bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58 $ minimum, only holds a gate line
xmn_kick_off kick bias_en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58 $ minimum, only holds a gate line

* BIAS LINES
* Every generator copies one 11 uA branch, so the CS to CG current ratio rests on two mirrors
* only. Both lines run near weak inversion, for a low Vdsat, at L 1 so that the outputs copy
* well with a few hundred mV across them.
xmp_sinkref sink_gate pgate vdd_sw vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=2.32 as=2.32 pd=9.16 ps=9.16 $ 11 uA from the reference
xmn_sinkref sink_gate sink_gate vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=8 ad=11.6 as=11.6 pd=44.64 ps=44.64 $ weak inversion, low Vdsat for the sinks
xmn_topref top_gate sink_gate vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=8 ad=11.6 as=11.6 pd=44.64 ps=44.64 $ copies sink_gate into the top line
xmp_topdiode top_gate top_gate vdd_sw vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=8 ad=11.6 as=11.6 pd=44.64 ps=44.64 $ weak inversion, low Vdsat for the sources
xmn_sink_off sink_gate bias_en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58 $ minimum, only holds a gate line
xmp_top_off top_gate bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58 $ minimum, only holds a gate line
cw_sink_gate sink_gate vss 5f $ wire estimate
cw_top_gate top_gate vss 5f $ wire estimate

* BIAS LINE WAKE KICK
* The lines carry several pF of mirror gates and only 11 uA, so they would take 200 ns to
* reach their levels. The enable edges throw each line most of the way through a MIM, and
* its diode pulls back any overshoot within a few ns.
xc_top_kick bias_en_b top_gate sky130_fd_pr__cap_mim_m3_1 w=28 l=28 $ 1.6 pF
xc_sink_kick sink_gate bias_en sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1 pF

* CG REPLICA
* A tenth of the CG stack between a top source and a bottom sink, with its mid-node held
* near vdd/2 by a divider, so X lands where both CG devices have equal headroom. The divider
* takes up any difference between the top and bottom currents.
xmn_cgrep cgn_raw cgn_raw x_rep x_rep sky130_fd_pr__nfet_01v8_lvt w=20 l=0.25 nf=2 ad=5.8 as=5.8 pd=21.16 ps=21.16 $ CG nMOS / 10, body to source as in the core
xmp_cgrep cgp_raw cgp_raw x_rep x_rep sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 nf=3 ad=8.7 as=8.7 pd=31.74 ps=31.74 $ CG pMOS / 10
xr_xtop vdd_sw x_rep vss sky130_fd_pr__res_high_po w=0.35 l=10.2 $ about 7 kohm Thevenin with xr_xbot
xr_xbot x_rep x_bottom vss sky130_fd_pr__res_high_po w=0.35 l=11.5 $ sets the mid-node a little above vdd/2
xmn_xsw x_bottom bias_en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=4.58 ps=4.58 $ opens the divider asleep, small against its 7 kohm
cw_cgn_raw cgn_raw vss 5f $ wire estimate
cw_x_rep x_rep vss 5f $ wire estimate
cw_cgp_raw cgp_raw vss 5f $ wire estimate
cw_x_bottom x_bottom vss 2f $ wire estimate

* CG TOP SOURCE AND BOTTOM SINK
xmp_cgtop cgn_raw top_gate vdd_sw vdd sky130_fd_pr__pfet_01v8_lvt w=276 l=1 nf=64 ad=80.04 as=80.04 pd=313.12 ps=313.12 $ saturated with 0.1 V across it at ss, -40 C
xmn_cgsink cgp_raw sink_gate vss vss sky130_fd_pr__nfet_01v8 w=276 l=1 nf=64 ad=80.04 as=80.04 pd=313.12 ps=313.12 $ saturated down to 0.15 V

* CS NMOS REPLICA
* A resistive divider from drain to gate holds the replica drain near the CS drain at every
* corner. A fixed shift current let the replica Vds drift 0.2 V from the core, and DIBL then
* moved the CS current by 13%. The boost follower charges the CS coupling MIM at wake, since
* the divider alone gives about 10 uA.
xmp_csnsrc csn_drain top_gate vdd_sw vdd sky130_fd_pr__pfet_01v8_lvt w=144.7 l=1 nf=36 ad=41.963 as=41.963 pd=165.58 ps=165.58 $ 43 uA, ratio set at tt for the CS to CG ratio
xmn_csnrep csn_drain csn_raw vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.25 nf=1 ad=0.87 as=0.87 pd=3.58 ps=3.58 $ CS nMOS / 50
xr_csnshift csn_drain csn_raw vss sky130_fd_pr__res_high_po w=0.35 l=105 $ with xr_csnbottom, holds the replica drain near the CS drain
xr_csnbottom csn_raw vss vss sky130_fd_pr__res_high_po w=0.35 l=125 $ sets the divider current
xmn_csn_boost vdd_sw csn_drain csn_raw vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58 $ off once the shift is under Vt
cw_csn_drain csn_drain vss 5f $ wire estimate
cw_csn_raw csn_raw vss 5f $ wire estimate

* CS PMOS REPLICA
xmn_cspsink csp_drain sink_gate vss vss sky130_fd_pr__nfet_01v8 w=188.4 l=1 nf=36 ad=54.636 as=54.636 pd=209.28 ps=209.28 $ 47 uA, ratio set at tt for the CS to CG ratio
xmp_csprep csp_drain csp_raw vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.25 nf=1 ad=2.32 as=2.32 pd=9.16 ps=9.16 $ CS pMOS / 50
xr_cspshift csp_raw csp_drain vss sky130_fd_pr__res_high_po w=0.35 l=43 $ lifts the replica drain to the CS pMOS drain level
xmp_cspsrc csp_raw top_gate vdd_sw vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=4 ad=5.8 as=5.8 pd=22.32 ps=22.32 $ shift current, small against the replica
xmp_csp_boost vss csp_drain csp_raw vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58 $ off once the shift is under Vt
cw_csp_drain csp_drain vss 5f $ wire estimate
cw_csp_raw csp_raw vss 5f $ wire estimate

* TAIL REPLICA
xmp_tailsrc tail_raw top_gate vdd_sw vdd sky130_fd_pr__pfet_01v8_lvt w=77.3 l=1 nf=16 ad=22.417 as=22.417 pd=86.58 ps=86.58 $ 25 uA, ratio set at tt for 2.0 mA in each tail
xmn_tailrep tail_raw tail_raw tail_source vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58 $ tail / 80
xr_taildeg tail_source vss vss sky130_fd_pr__res_high_po w=1.41 l=33.7 $ degeneration x 80
cw_tail_raw tail_raw vss 5f $ wire estimate
cw_tail_source tail_source vss 2f $ wire estimate

* FOLLOWER GATE LEVEL
xmp_sfsrc sf_raw top_gate vdd_sw vdd sky130_fd_pr__pfet_01v8_lvt w=35.2 l=1 nf=8 ad=10.208 as=10.208 pd=39.84 ps=39.84 $ 11 uA, enough to hold vb_sf with no DC load
xmn_sfrep sf_raw sf_raw sf_low sf_low sky130_fd_pr__nfet_01v8_lvt w=1 l=0.18 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58 $ follower / 200
xmn_sflow sf_low sf_low vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 nf=1 ad=0.725 as=0.725 pd=3.08 ps=3.08 $ diode that places the follower replica output
xmn_sf_boost vdd bias_en vb_sf vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=4.58 ps=4.58 $ precharge, cut off by body effect above vdd - 0.7 V
cw_sf_raw sf_raw vss 5f $ wire estimate
cw_sf_low sf_low vss 2f $ wire estimate

* OUTPUT FILTERS
* The CG gate lines have no local capacitor, because the core decoupling closes the filter.
xrf_cgn cgn_gated vb_cgn vss sky130_fd_pr__res_high_po w=0.35 l=2 $ short, the core decoupling closes the filter
xrf_cgp cgp_gated vb_cgp vss sky130_fd_pr__res_high_po w=0.35 l=2 $ short, the core decoupling closes the filter
xrf_csn csn_raw vb_csn vss sky130_fd_pr__res_high_po w=0.35 l=10 $ about 10 kohm, corner near 16 MHz with xcf_csn
xcf_csn vb_csn vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF
xrf_csp csp_raw vb_csp vss sky130_fd_pr__res_high_po w=0.35 l=10 $ about 10 kohm, corner near 16 MHz with xcf_csp
xcf_csp vb_csp vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF
xrf_sf sf_raw vb_sf vss sky130_fd_pr__res_high_po w=0.35 l=10 $ about 10 kohm, corner near 16 MHz with xcf_sf
xcf_sf vb_sf vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF
xrf_tail tail_raw vb_tail vss sky130_fd_pr__res_high_po w=0.35 l=20 $ about 20 kohm, a quieter tail gate
xcf_tail vb_tail vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF

* OUTPUT POWER-DOWN
* The CG lines are opened from the replica asleep, because with vb_cgn and vb_cgp at vdd the
* replica would power vdd_sw through the divider and the LVT mirrors would leak 0.7 uA at ff_hot.
xmp_cgn_switch cgn_gated bias_en_b cgn_raw vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=4.58 ps=4.58 $ small, carries no DC current awake
xmn_cgp_switch cgp_gated bias_en cgp_raw vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=4.58 ps=4.58 $ small, carries no DC current awake
cw_cgn_gated cgn_gated vss 2f $ wire estimate
cw_cgp_gated cgp_gated vss 2f $ wire estimate
xmp_cgn_off vb_cgn bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58 $ minimum, only holds a gate line
xmp_cgp_off vb_cgp bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58 $ minimum, only holds a gate line
xmp_csp_off vb_csp bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58 $ minimum, only holds a gate line
xmn_csn_off vb_csn bias_en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58 $ minimum, only holds a gate line
xmn_sf_off vb_sf bias_en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58 $ minimum, only holds a gate line
xmn_tail_off vb_tail bias_en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58 $ minimum, only holds a gate line

.ends ditan_bias
