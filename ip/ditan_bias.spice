.subckt ditan_bias vdd vss bias_en bias_en_b kick vb_cgn vb_cgp vb_csn vb_csp vb_sf vb_tail

* REFERENCE
xmn_diode kick kick vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=10 ad=5.8 as=5.8 pd=25.8 ps=25.8 $ L 2: at L 1 the reference moved 11 percent from 1.62 to 1.98 V, at L 2 6 percent
xmn_degen pgate kick rb vss sky130_fd_pr__nfet_01v8 w=80 l=2 nf=40 ad=23.2 as=23.2 pd=103.2 ps=103.2 $ K = 4, L 2 as xmn_diode
xrb rb vss vss sky130_fd_pr__res_high_po w=1.41 l=7.05 $ R_B
xmp_diode pgate pgate vdd_sw vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=2 nf=10 ad=23.2 as=23.2 pd=85.8 ps=85.8 $ LVT for source headroom at 1.62 V, L 2 for supply rejection
xmp_mirror kick pgate vdd_sw vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=2 nf=10 ad=23.2 as=23.2 pd=85.8 ps=85.8 $ matches xmp_diode, so both branches carry the same current
cw_kick kick vss 10f $ wire estimate
cw_pgate pgate vss 20f $ wire estimate
cw_rb rb vss 2f $ wire estimate

* REFERENCE POWER-DOWN
* The LVT mirror sources sit on a switched rail because at Vsg = 0 they leak about 0.1 uA
* each when hot, which the standard-Vt switch cuts to a few nA.
xmp_rail vdd_sw bias_en_b vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=0.15 nf=24 ad=34.8 as=34.8 pd=133.92 ps=133.92 $ about 10 mV drop at 0.46 mA
cw_vdd_sw vdd_sw vss 20f $ wire estimate
xmp_pgate_off pgate bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58 $ minimum, only holds a gate line
xmn_kick_off kick bias_en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58 $ minimum, only holds a gate line

* BIAS LINES
* Every generator copies one 10 uA branch, so the CS to CG current ratio rests on two mirrors
* only. Both lines run near weak inversion, for a low Vdsat, at L 1 so that the outputs copy
* well with a few hundred mV across them.
xmp_sinkref sink_gate pgate vdd_sw vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=2 ad=4.64 as=4.64 pd=17.16 ps=17.16 $ 10 uA from the reference
xmn_sinkref sink_gate sink_gate vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=8 ad=11.6 as=11.6 pd=44.64 ps=44.64 $ weak inversion, low Vdsat for the sinks
xmn_topref top_gate sink_gate vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=8 ad=11.6 as=11.6 pd=44.64 ps=44.64 $ copies sink_gate into the top line
xmp_topdiode top_gate top_gate vdd_sw vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=8 ad=11.6 as=11.6 pd=44.64 ps=44.64 $ weak inversion, low Vdsat for the sources
xmn_sink_off sink_gate bias_en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58 $ minimum, only holds a gate line
xmp_top_off top_gate bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.25 nf=2 ad=2.32 as=2.32 pd=9.16 ps=9.16 $ L 0.25 to leak little into the line awake, and wide, so the sleep edge through the top kick MIM cannot lift the line far above vdd
cw_sink_gate sink_gate vss 5f $ wire estimate
cw_top_gate top_gate vss 5f $ wire estimate

* BIAS LINE WAKE KICK
* The lines carry several pF of mirror gates and only 11 uA, so they would take 200 ns to
* reach their levels. The enable edges throw each line most of the way through a MIM, and
* its diode pulls back any overshoot within a few ns.
xc_top_kick bias_en_b top_gate sky130_fd_pr__cap_mim_m3_1 w=28 l=28 $ 1.6 pF
xc_sink_kick sink_gate bias_en sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1 pF
xc_cgp_kick cgp_raw bias_en_b sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 $ 2 pF, throws vb_cgp a third of the way down at wake, so X starts to fall before fast

* CG REPLICA
* A tenth of the CG stack between a top source and a bottom sink, with its mid-node held
* near vdd/2 by a divider, so X lands where both CG devices have equal headroom. The divider
* takes up any difference between the top and bottom currents.
xmn_cgrep cgn_raw cgn_raw x_rep x_rep sky130_fd_pr__nfet_01v8_lvt w=20 l=0.18 nf=8 ad=5.8 as=5.8 pd=24.64 ps=24.64 $ CG nMOS / 10 in the core's 2.5 um fingers, body to source as in the core
xmp_cgrep cgp_raw cgp_raw x_rep x_rep sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 nf=12 ad=8.7 as=8.7 pd=36.96 ps=36.96 $ CG pMOS / 10 in the core's 2.5 um fingers
xr_xtop vdd_sw x_rep vss sky130_fd_pr__res_high_po w=0.35 l=14.2 $ about 8 kohm Thevenin with xr_xbot, 57 uA at tt
xr_xbot x_rep x_bottom vss sky130_fd_pr__res_high_po w=0.35 l=17.4 $ sets the mid-node near vdd / 2, where the CG margins match
xmn_xsw x_bottom bias_en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=4.58 ps=4.58 $ opens the divider asleep, small against its 7 kohm
cw_cgn_raw cgn_raw vss 5f $ wire estimate
cw_x_rep x_rep vss 5f $ wire estimate
cw_cgp_raw cgp_raw vss 5f $ wire estimate
cw_x_bottom x_bottom vss 2f $ wire estimate

* CG TOP SOURCE AND BOTTOM SINK
xmp_cgtop cgn_raw cgtop_gate vdd_sw vdd sky130_fd_pr__pfet_01v8_lvt w=1290 l=1 nf=120 ad=374.1 as=374.1 pd=1359.6 ps=1359.6 $ 80 uA at tt in deep weak inversion, so it stays saturated with 0.15 V across it at 105 C
xmp_cgtopdiode cgtop_gate cgtop_gate vdd_sw vdd sky130_fd_pr__pfet_01v8_lvt w=324 l=1 nf=32 ad=93.96 as=93.96 pd=342.56 ps=342.56 $ own line, so the wide top source does not slow top_gate
xmn_cgtopref cgtop_gate sink_gate vss vss sky130_fd_pr__nfet_01v8 w=80 l=1 nf=16 ad=23.2 as=23.2 pd=89.28 ps=89.28 $ copies sink_gate into the CG top line
xmp_cgtop_off cgtop_gate bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58 $ minimum, only holds a gate line
cw_cgtop_gate cgtop_gate vss 5f $ wire estimate
xmn_cgsink cgp_raw sink_gate vss vss sky130_fd_pr__nfet_01v8 w=352 l=1 nf=64 ad=102.08 as=102.08 pd=389.12 ps=389.12 $ 86 uA at tt, sets the CG stack current with xmp_cgtop

* CS NMOS REPLICA
* Both CS replicas use the core's finger width, because the narrow-width effect moves the copy
* ratio. A single 5.4 um finger against the core's 2.5 um fingers set the CS pMOS current 13% high.
* A resistive divider from drain to gate holds the replica drain near the CS drain at every
* corner. A fixed shift current let the replica Vds drift 0.2 V from the core, and DIBL then
* moved the CS current by 13%. The boost follower charges the CS coupling MIM at wake, since
* the divider alone gives about 10 uA.
xmp_csnsrc csn_drain top_gate vdd_sw vdd sky130_fd_pr__pfet_01v8_lvt w=324 l=1 nf=36 ad=93.96 as=93.96 pd=344.88 ps=344.88 $ about 72 uA at tt, the replica's 65 uA and the divider's 7 uA
xmn_csnrep csn_drain csn_raw vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.18 nf=2 ad=1.16 as=1.16 pd=5.16 ps=5.16 $ CS nMOS / 50, in the core's 2 um fingers
xr_csnshift csn_drain csn_raw vss sky130_fd_pr__res_high_po w=0.35 l=84 $ with xr_csnbottom, holds the replica drain near the CS drain; low enough that vb_csn settles by ready
xr_csnbottom csn_raw vss vss sky130_fd_pr__res_high_po w=0.35 l=100 $ 7 uA; the divider's share of the source current falls when hot, so a larger share moved the CS nMOS current against the CG current over the corners
xmn_csn_boost vdd_sw csn_drain csn_raw vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58 $ off once the shift is under Vt
cw_csn_drain csn_drain vss 5f $ wire estimate
cw_csn_raw csn_raw vss 5f $ wire estimate

* CS PMOS REPLICA
xmn_cspsink csp_drain sink_gate vss vss sky130_fd_pr__nfet_01v8 w=192.6 l=1 nf=36 ad=55.854 as=55.854 pd=213.48 ps=213.48 $ 48 uA at tt, scaled by 50/54 with the replica, so the CS pMOS keeps the current set for the CS to CG ratio
xmp_csprep csp_drain csp_raw vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.25 nf=2 ad=1.45 as=1.45 pd=6.16 ps=6.16 $ CS pMOS / 54, in the core's 2.5 um fingers
xr_cspshift csp_raw csp_drain vss sky130_fd_pr__res_high_po w=0.35 l=17 $ lifts the replica drain to the CS pMOS drain level; 17 kohm so that vb_csp settles by ready
xmp_cspsrc csp_raw top_gate vdd_sw vdd sky130_fd_pr__pfet_01v8_lvt w=46.3 l=1 nf=8 ad=13.427 as=13.427 pd=50.94 ps=50.94 $ 13 uA shift current, scaled by 50/54 with the sink
xmp_csp_boost vss csp_drain csp_raw vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58 $ off once the shift is under Vt
cw_csp_drain csp_drain vss 5f $ wire estimate
xmp_cspdrain_off csp_drain bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58 $ holds the floating replica drain at vdd asleep, or the sink kick lifts it 0.5 V above vdd at wake
cw_csp_raw csp_raw vss 5f $ wire estimate

* FOLLOWER TAIL CURRENT
* The follower gain rests on gm against gmb and gds, not on a load resistor, so the tails take a
* current of their own rather than the constant-gm one, which rises by a quarter with low
* resistors. Two weak-inversion nMOS at the same gate and four times the density apart put a
* PTAT voltage across xr_ptat: the current rises with temperature, where the noise figure binds,
* and only with 1/R at low resistors, while its dependence on the reference current is logarithmic.
xmp_tailsrc ptat_in top_gate vdd_sw vdd sky130_fd_pr__pfet_01v8_lvt w=70.7 l=1 nf=16 ad=20.503 as=20.503 pd=79.98 ps=79.98 $ about 20 uA from the reference into the dense side
xmn_ptat_a ptat_in ptat_in vss vss sky130_fd_pr__nfet_01v8 w=200 l=0.5 nf=20 ad=58 as=58 pd=211.6 ps=211.6 $ weak inversion at 20 uA
xmn_ptat_b ptat_gate ptat_in ptat_deg vss sky130_fd_pr__nfet_01v8 w=800 l=0.5 nf=80 ad=232 as=232 pd=846.4 ps=846.4 $ four times xmn_ptat_a, so the gate difference is n kT/q ln 4 at equal currents
xr_ptat ptat_deg vss vss sky130_fd_pr__res_high_po w=1.41 l=10 $ sets the PTAT current
xmp_ptatdiode ptat_gate ptat_gate vdd_sw vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=4 ad=5.8 as=5.8 pd=22.32 ps=22.32 $ PTAT line
xmp_ptatsrc tail_raw ptat_gate vdd_sw vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=4 ad=5.8 as=5.8 pd=22.32 ps=22.32 $ copies the PTAT current into the tail replica
xmp_ptat_off ptat_gate bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58 $ minimum, only holds a gate line
cw_ptat_in ptat_in vss 5f $ wire estimate
cw_ptat_gate ptat_gate vss 5f $ wire estimate
cw_ptat_deg ptat_deg vss 2f $ wire estimate

* TAIL REPLICA
xmn_tailrep tail_raw tail_raw tail_source vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58 $ tail / 80
xr_taildeg tail_source vss vss sky130_fd_pr__res_high_po w=1.41 l=33.7 $ degeneration x 80
cw_tail_raw tail_raw vss 5f $ wire estimate
cw_tail_source tail_source vss 2f $ wire estimate

* FOLLOWER GATE LEVEL
xmp_sfsrc sf_raw top_gate vdd_sw vdd sky130_fd_pr__pfet_01v8_lvt w=140.8 l=1 nf=16 ad=40.832 as=40.832 pd=150.08 ps=150.08 $ 32 uA, so the follower gates cannot drag vb_sf while fast ties them to it
xmn_sfrep sf_raw sf_raw sf_low sf_low sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=4.58 ps=4.58 $ follower / 50
xmn_sflow sf_low sf_low sf_base vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=11.16 ps=11.16 $ LVT diode that places the follower output near 0.7 V, for headroom of xmp_sfsrc at 1.62 V
xmn_sf_switch sf_base bias_en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=4.58 ps=4.58 $ opens the level replica asleep, when vb_sf sits at vdd
cw_sf_raw sf_raw vss 5f $ wire estimate
cw_sf_low sf_low vss 2f $ wire estimate
cw_sf_base sf_base vss 2f $ wire estimate

* OUTPUT FILTERS
* The CG gate lines have no local capacitor, because the core decoupling closes the filter.
xrf_cgn cgn_gated vb_cgn vss sky130_fd_pr__res_high_po w=0.35 l=2 $ short, the core decoupling closes the filter
xrf_cgp cgp_gated vb_cgp vss sky130_fd_pr__res_high_po w=0.35 l=2 $ short, the core decoupling closes the filter
xrf_csn csn_raw vb_csn vss sky130_fd_pr__res_high_po w=0.35 l=2 $ about 2 kohm, so the CS nMOS gate settles after fast within its own time constant; the gate resistor and MIM filter the rest
xcf_csn vb_csn vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF
xrf_csp csp_raw vb_csp vss sky130_fd_pr__res_high_po w=0.35 l=2 $ about 2 kohm, so the CS pMOS gate settles after fast within its own time constant; the gate resistor and MIM filter the rest
xcf_csp vb_csp vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF
xrf_sf sf_raw vb_sf vss sky130_fd_pr__res_high_po w=0.35 l=1.3 $ about 2 kohm, corner near 20 MHz with xcf_sf
xcf_sf vb_sf vss sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7 $ 4 pF, holds vb_sf against the follower gates while fast is high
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
xmp_sf_off vb_sf bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58 $ minimum, holds vb_sf at vdd asleep, as the follower gates
xmn_tail_off vb_tail bias_en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58 $ minimum, only holds a gate line

.ends ditan_bias
