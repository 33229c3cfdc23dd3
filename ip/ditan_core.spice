.subckt ditan_core vdd vss rf_in d_cgn d_cgp d_csn d_csp vb_cgn vb_cgp vb_csn vb_csp bias_en bias_en_b fast fast_b

* CG STACK
* Both bodies are tied to rf_in (isolated p-well for the nMOS), because Vgs_n + Vsg_p must fit under 1.62 V at ss_cold.
xcgn d_cgn vb_cgn rf_in rf_in sky130_fd_pr__nfet_01v8_lvt w=200 l=0.25 nf=20 ad=58 as=58 pd=211.6 ps=211.6 $ about 4 uA/um, near weak inversion, carries two thirds of the 20 mS
xcgp d_cgp vb_cgp rf_in rf_in sky130_fd_pr__pfet_01v8_lvt w=300 l=0.35 nf=30 ad=87 as=87 pd=317.4 ps=317.4 $ about 2.8 uA/um, so its Vdsat stays low at 105 C

* CG LOADS
xrcgn1 vdd d_cgn vss sky130_fd_pr__res_high_po w=2.85 l=5.06 $ unit of 720 ohm, two give R_CG 360 ohm
xrcgn2 vdd d_cgn vss sky130_fd_pr__res_high_po w=2.85 l=5.06 $ second unit of R_CG
xrcgp1 d_cgp rail_cgp vss sky130_fd_pr__res_high_po w=2.85 l=5.06 $ same units as the nMOS side, so both loads match
xrcgp2 d_cgp rail_cgp vss sky130_fd_pr__res_high_po w=2.85 l=5.06 $ second unit of R_CG

* CG SLEEP SWITCH
* The CG pair leaks about 1.4 uA at ff_hot when asleep with vb_cgn at vdd, so the pMOS load is opened at its rail end.
xsleepcg rail_cgp bias_en vss vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=12 ad=34.8 as=34.8 pd=126.96 ps=126.96 $ about 6 ohm on, under 2 percent of R_CG

* CG GATE DECOUPLING
xcdcgn vb_cgn vss sky130_fd_pr__cap_mim_m3_1 w=40 l=50 $ 4 pF, holds the gate against Cgs from rf_in
xcdcgp vb_cgp vss sky130_fd_pr__cap_mim_m3_1 w=40 l=50 $ 4 pF, as on vb_cgn

* CS PAIR
xcsn d_csn gate_csn vss vss sky130_fd_pr__nfet_01v8_lvt w=150 l=0.25 nf=10 ad=43.5 as=43.5 pd=155.8 ps=155.8 $ LVT because nfet_01v8 flicker noise doubles F - 1 at 100 MHz
xcsp d_csp gate_csp vdd vdd sky130_fd_pr__pfet_01v8 w=400 l=0.25 nf=40 ad=116 as=116 pd=423.2 ps=423.2 $ L 0.25 for ro, at L 0.15 gds was a third of the load

* CS LOADS
* R_CS is five CG load units in parallel, so both sides track. The sleep switch adds about 10 percent.
xrcsn1 rail_csn d_csn vss sky130_fd_pr__res_high_po w=2.85 l=5.06
xrcsn2 rail_csn d_csn vss sky130_fd_pr__res_high_po w=2.85 l=5.06
xrcsn3 rail_csn d_csn vss sky130_fd_pr__res_high_po w=2.85 l=5.06
xrcsn4 rail_csn d_csn vss sky130_fd_pr__res_high_po w=2.85 l=5.06
xrcsn5 rail_csn d_csn vss sky130_fd_pr__res_high_po w=2.85 l=5.06
xrcsp1 d_csp rail_csp vss sky130_fd_pr__res_high_po w=2.85 l=5.06
xrcsp2 d_csp rail_csp vss sky130_fd_pr__res_high_po w=2.85 l=5.06
xrcsp3 d_csp rail_csp vss sky130_fd_pr__res_high_po w=2.85 l=5.06
xrcsp4 d_csp rail_csp vss sky130_fd_pr__res_high_po w=2.85 l=5.06
xrcsp5 d_csp rail_csp vss sky130_fd_pr__res_high_po w=2.85 l=5.06

* CS SLEEP SWITCHES
xsleepn rail_csn bias_en_b vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=0.15 nf=20 ad=58 as=58 pd=211.6 ps=211.6 $ about 17 ohm on at tt, a small fixed part of R_CS
xsleepp rail_csp bias_en vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=6 ad=17.4 as=17.4 pd=63.48 ps=63.48 $ about 13 ohm on at tt

* CS GATE COUPLING
xccsn rf_in gate_csn sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ 4 pF, over ten times the gate load with Miller
xccsp rf_in gate_csp sky130_fd_pr__cap_mim_m3_1 w=60 l=80 $ 9.6 pF against 0.57 pF of gate
xrgcsn vb_csn gate_csn vss sky130_fd_pr__res_high_po w=0.35 l=40 $ about 40 kohm, tau over 100 ns with the MIM
xrgcsp vb_csp gate_csp vss sky130_fd_pr__res_high_po w=0.35 l=40 $ about 40 kohm, tau near 380 ns with the 9.6 pF MIM

* FAST CHARGE
* While fast is high each CS gate is held by a local replica of its own bias instead of by its
* bias line. X still moves by up to 1 V at that time, and the coupling MIMs would push that
* charge into vb_csn and vb_csp, which then take microseconds to recover. Each replica is a
* tenth of one CS device as a diode, fed by a tenth of the other CS device from the other
* line, because both CS devices carry the same current.
xcopypn copy_csp vb_csn copy_pn_source vss sky130_fd_pr__nfet_01v8_lvt w=16.5 l=0.25 nf=1 ad=4.785 as=4.785 pd=17.08 ps=17.08 $ CS nMOS / 10, plus 10 percent for its lower Vds
xcopypsw copy_pn_source fast vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=22.32 ps=22.32 $ about 10 mV at 250 uA
xcopypd copy_csp copy_csp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.25 nf=4 ad=11.6 as=11.6 pd=42.32 ps=42.32 $ CS pMOS / 10
xcopynp copy_csn vb_csp copy_np_source vdd sky130_fd_pr__pfet_01v8 w=44 l=0.25 nf=4 ad=12.76 as=12.76 pd=46.32 ps=46.32 $ CS pMOS / 10, plus 10 percent for its lower Vds
xcopynsw copy_np_source fast_b vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.15 nf=6 ad=17.4 as=17.4 pd=63.48 ps=63.48 $ about 10 mV at 250 uA
xcopynd copy_csn copy_csn vss vss sky130_fd_pr__nfet_01v8_lvt w=15 l=0.25 nf=1 ad=4.35 as=4.35 pd=15.58 ps=15.58 $ CS nMOS / 10

* LVT transmission gates, because a standard-Vt pair stalls near mid-rail at 1.62 V.
xfastnn copy_csn fast gate_csn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58 $ small, the replica sets the level and the gate only needs tens of ns
xfastnp copy_csn fast_b gate_csn vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=4.58 ps=4.58 $ small, the replica sets the level and the gate only needs tens of ns
xfastpn copy_csp fast gate_csp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58 $ small, the replica sets the level and the gate only needs tens of ns
xfastpp copy_csp fast_b gate_csp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=4.58 ps=4.58 $ small, the replica sets the level and the gate only needs tens of ns

.ends ditan_core
