.subckt ditan_wake vdd vss rf_in vb_cgp start

* X PULL-DOWN
* With the 1 nF at vdd the CG pMOS alone discharges X through R_CG at about 2.6 mA, and X was
* still 40 mV from its level at ss_cold when fast fell. While start is high this device takes the
* CG pMOS gate line and discharges X in parallel. From X at 0 V it stays off, because the gate
* line sits more than a threshold below X until X nears its level.
xmp_pull pull_drain pull_gate rf_in vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=0.35 nf=12 ad=34.8 as=34.8 pd=126.96 ps=126.96 $ a few mA with X near vdd; body on vdd, so no well junction on X
xmn_pull_switch pull_drain start vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=11.6 as=11.6 pd=44.64 ps=44.64 $ about 20 ohm; standard Vt, so the LVT device leaks nothing into vss asleep

* GATE SWITCH
* The gate is switched rather than the drain, so that outside start the channel is gone and X
* sees only overlap and junction capacitance.
xmn_pass pull_gate start vb_cgp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58 $ passes the low CG pMOS gate level
xmp_off pull_gate start vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58 $ holds the gate at vdd outside start

* WIRE LOADS
cw_rf_in rf_in vss 20f $ wire estimate to X in the core
cw_pull_gate pull_gate vss 5f $ wire estimate
cw_pull_drain pull_drain vss 5f $ wire estimate

.ends ditan_wake
