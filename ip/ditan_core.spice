.subckt ditan_core vdd vss rf_in d_cgn d_cgp d_csn d_csp vb_cgn vb_cgp vb_csn vb_csp bias_en bias_en_b fast fast_b

* CG STACK
* Both bodies are tied to rf_in (isolated p-well for the nMOS), because Vgs_n + Vsg_p must fit under 1.62 V at ss_cold.
xcgn d_cgn vb_cgn rf_in rf_in sky130_fd_pr__nfet_01v8_lvt w=200 l=0.18 nf=80 ad=58 as=58 pd=246.4 ps=246.4 $ L 0.18 for less gate area on X, about 4.5 uA/um at tt, carries two thirds of the CG gm; 2.5 um fingers contacted at both ends
xcgp d_cgp vb_cgp rf_in rf_in sky130_fd_pr__pfet_01v8_lvt w=300 l=0.35 nf=120 ad=87 as=87 pd=369.6 ps=369.6 $ about 3 uA/um at tt; wider bought little Vdsat at L 0.35 for its gate area on X; 2.5 um fingers, contacted at both ends by the generator

* CG LOADS
* One res_high_po unit of about 2.23 kohm throughout, so the CG and CS loads interleave in one array.
* R_CG of the pMOS is a fifth smaller than that of the nMOS, for pMOS headroom at 105 C, 1.62 V
* with low resistors. The unequal loads left the CG noise term unchanged at ss_hot.
xrcgn1 vdd d_cgn vss sky130_fd_pr__res_high_po w=2.85 l=18.3 $ four units give about 560 ohm, gain against the CG pMOS headroom
xrcgn2 vdd d_cgn vss sky130_fd_pr__res_high_po w=2.85 l=18.3
xrcgn3 vdd d_cgn vss sky130_fd_pr__res_high_po w=2.85 l=18.3
xrcgn4 vdd d_cgn vss sky130_fd_pr__res_high_po w=2.85 l=18.3
xrcgp1 d_cgp rail_cgp vss sky130_fd_pr__res_high_po w=2.85 l=18.3 $ five units give about 450 ohm
xrcgp2 d_cgp rail_cgp vss sky130_fd_pr__res_high_po w=2.85 l=18.3
xrcgp3 d_cgp rail_cgp vss sky130_fd_pr__res_high_po w=2.85 l=18.3
xrcgp4 d_cgp rail_cgp vss sky130_fd_pr__res_high_po w=2.85 l=18.3
xrcgp5 d_cgp rail_cgp vss sky130_fd_pr__res_high_po w=2.85 l=18.3

* CG SLEEP SWITCH
* The CG pair leaks about 1.4 uA at ff_hot when asleep with vb_cgn at vdd, so the pMOS load is opened at its rail end.
xsleepcg rail_cgp bias_en vss vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=12 ad=34.8 as=34.8 pd=126.96 ps=126.96 $ about 6 ohm on, under 2 percent of R_CG

* CG GATE DECOUPLING
xcdcgn vb_cgn vss sky130_fd_pr__cap_mim_m3_1 w=40 l=50 $ 4 pF, holds the gate against Cgs from rf_in
xcdcgp vb_cgp vss sky130_fd_pr__cap_mim_m3_1 w=40 l=50 $ 4 pF, as on vb_cgn

* CS PAIR
xcsn d_csn gate_csn vss vss sky130_fd_pr__nfet_01v8_lvt w=200 l=0.18 nf=100 ad=58 as=58 pd=258 ps=258 $ LVT at L 0.18 for gm at little gate area; nfet_01v8 flicker noise doubles F - 1 at 100 MHz; 2 um fingers contacted at both ends keep the gate near 2 ohm
xcsp d_csp gate_csp vdd vdd sky130_fd_pr__pfet_01v8 w=270 l=0.25 nf=108 ad=78.3 as=78.3 pd=332.64 ps=332.64 $ L 0.25 for ro, at L 0.15 gds was a third of the load; 2.5 um fingers contacted at both ends

* CS DRAIN PHASE TRIM
* An nMOS capacitor slows the CS nMOS drain, which leads the CG drains; sized from the extracted phase study.
xcphn vss d_csn vss vss sky130_fd_pr__nfet_01v8 w=18 l=1 nf=4 ad=5.22 as=5.22 pd=20.32 ps=20.32 $ about 0.15 pF of gate to vss; more meets the phase row at ss_hot but puts the noise figure with gate resistance at the limit

* CS LOADS
* R_CS is fourteen units on the nMOS side (about 160 ohm) and thirteen on the pMOS side (about 170 ohm),
* set with the CS currents for balance; the fourteenth centres the imbalance over the corners.
xrcsn1 rail_csn d_csn vss sky130_fd_pr__res_high_po w=2.85 l=18.3
xrcsn2 rail_csn d_csn vss sky130_fd_pr__res_high_po w=2.85 l=18.3
xrcsn3 rail_csn d_csn vss sky130_fd_pr__res_high_po w=2.85 l=18.3
xrcsn4 rail_csn d_csn vss sky130_fd_pr__res_high_po w=2.85 l=18.3
xrcsn5 rail_csn d_csn vss sky130_fd_pr__res_high_po w=2.85 l=18.3
xrcsn6 rail_csn d_csn vss sky130_fd_pr__res_high_po w=2.85 l=18.3
xrcsn7 rail_csn d_csn vss sky130_fd_pr__res_high_po w=2.85 l=18.3
xrcsn8 rail_csn d_csn vss sky130_fd_pr__res_high_po w=2.85 l=18.3
xrcsn9 rail_csn d_csn vss sky130_fd_pr__res_high_po w=2.85 l=18.3
xrcsn10 rail_csn d_csn vss sky130_fd_pr__res_high_po w=2.85 l=18.3
xrcsn11 rail_csn d_csn vss sky130_fd_pr__res_high_po w=2.85 l=18.3
xrcsn12 rail_csn d_csn vss sky130_fd_pr__res_high_po w=2.85 l=18.3
xrcsn13 rail_csn d_csn vss sky130_fd_pr__res_high_po w=2.85 l=18.3
xrcsn14 rail_csn d_csn vss sky130_fd_pr__res_high_po w=2.85 l=18.3
xrcsp1 d_csp rail_csp vss sky130_fd_pr__res_high_po w=2.85 l=18.3
xrcsp2 d_csp rail_csp vss sky130_fd_pr__res_high_po w=2.85 l=18.3
xrcsp3 d_csp rail_csp vss sky130_fd_pr__res_high_po w=2.85 l=18.3
xrcsp4 d_csp rail_csp vss sky130_fd_pr__res_high_po w=2.85 l=18.3
xrcsp5 d_csp rail_csp vss sky130_fd_pr__res_high_po w=2.85 l=18.3
xrcsp6 d_csp rail_csp vss sky130_fd_pr__res_high_po w=2.85 l=18.3
xrcsp7 d_csp rail_csp vss sky130_fd_pr__res_high_po w=2.85 l=18.3
xrcsp8 d_csp rail_csp vss sky130_fd_pr__res_high_po w=2.85 l=18.3
xrcsp9 d_csp rail_csp vss sky130_fd_pr__res_high_po w=2.85 l=18.3
xrcsp10 d_csp rail_csp vss sky130_fd_pr__res_high_po w=2.85 l=18.3
xrcsp11 d_csp rail_csp vss sky130_fd_pr__res_high_po w=2.85 l=18.3
xrcsp12 d_csp rail_csp vss sky130_fd_pr__res_high_po w=2.85 l=18.3
xrcsp13 d_csp rail_csp vss sky130_fd_pr__res_high_po w=2.85 l=18.3

* CS SLEEP SWITCHES
xsleepn rail_csn bias_en_b vdd vdd sky130_fd_pr__pfet_01v8 w=260 l=0.15 nf=26 ad=75.4 as=75.4 pd=275.08 ps=275.08 $ about 13 ohm on at tt, a small fixed part of R_CS
xsleepp rail_csp bias_en vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=6 ad=17.4 as=17.4 pd=63.48 ps=63.48 $ about 13 ohm on at tt

* CS GATE COUPLING
* Each coupling capacitor is an m3 MIM under an m4 MIM that share the metal4 plate on the CS gate,
* so the gate sees almost no plate-to-substrate capacitance. Each half is half the value.
xccsn1 gate_csn rf_in sky130_fd_pr__cap_mim_m3_1 w=31.8 l=31.8 $ 4 pF in all, about nine times the gate load with Miller; more kicks the gate further at wake
xccsn2 rf_in gate_csn sky130_fd_pr__cap_mim_m3_2 w=31.8 l=31.8 $ second half of xccsn
xccsp1 gate_csp rf_in sky130_fd_pr__cap_mim_m3_1 w=35 l=68.4 $ 9.6 pF in all against 0.57 pF of gate
xccsp2 rf_in gate_csp sky130_fd_pr__cap_mim_m3_2 w=35 l=68.4 $ second half of xccsp
xrgcsn vb_csn gate_csn vss sky130_fd_pr__res_high_po w=0.35 l=30 $ about 31 kohm, tau near 120 ns, so the X step at wake cannot pull the gate below vss
xrgcsp vb_csp gate_csp vss sky130_fd_pr__res_high_po w=0.35 l=14 $ about 15 kohm, tau near 140 ns with the 9.6 pF MIM, so the gate settles by ready

* ASLEEP GATE CLAMPS
* While asleep X can move by up to 1 V (an uncharged coupling capacitor charging up), and the
* coupling MIMs carry that step onto the CS gates through their 30 and 14 kohm gate resistors.
xclampp gate_csp bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58 $ on asleep, holds the CS pMOS gate at vdd
xclampn gate_csn bias_en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58 $ on asleep, holds the CS nMOS gate at vss

* FAST CHARGE
* While fast is high each CS gate is held by a local replica of its own bias instead of by its
* bias line. X still moves by up to 1 V at that time, and the coupling MIMs would push that
* charge into vb_csn and vb_csp, which then take microseconds to recover. Each replica is a
* tenth of one CS device as a diode, fed by a tenth of the other CS device from the other
* line. The diodes are scaled by the ratio of the two CS currents (1.17 at tt).
xcopypn copy_csp vb_csn copy_pn_source vss sky130_fd_pr__nfet_01v8_lvt w=22 l=0.18 nf=2 ad=6.38 as=6.38 pd=23.16 ps=23.16 $ CS nMOS / 10, plus 10 percent for its lower Vds
xcopypsw copy_pn_source fast vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=22.32 ps=22.32 $ about 10 mV at 250 uA
xcopypd copy_csp copy_csp vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.25 nf=4 ad=9.28 as=9.28 pd=34.32 ps=34.32 $ CS pMOS / 10, times the CS current ratio
xcopynp copy_csn vb_csp copy_np_source vdd sky130_fd_pr__pfet_01v8 w=29.7 l=0.25 nf=3 ad=8.613 as=8.613 pd=31.44 ps=31.44 $ CS pMOS / 10, plus 10 percent for its lower Vds
xcopynsw copy_np_source fast_b vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.15 nf=6 ad=17.4 as=17.4 pd=63.48 ps=63.48 $ about 10 mV at 250 uA
xcopynd copy_csn copy_csn vss vss sky130_fd_pr__nfet_01v8_lvt w=17 l=0.18 nf=2 ad=4.93 as=4.93 pd=18.16 ps=18.16 $ CS nMOS / 10, over the CS current ratio

* LVT transmission gates, because a standard-Vt pair stalls near mid-rail at 1.62 V.
xfastnn copy_csn fast gate_csn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58 $ small, the replica sets the level and the gate only needs tens of ns
xfastnp copy_csn fast_b gate_csn vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=4.58 ps=4.58 $ small, the replica sets the level and the gate only needs tens of ns
xfastpn copy_csp fast gate_csp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58 $ small, the replica sets the level and the gate only needs tens of ns
xfastpp copy_csp fast_b gate_csp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=4.58 ps=4.58 $ small, the replica sets the level and the gate only needs tens of ns

.ends ditan_core
