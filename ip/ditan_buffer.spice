.subckt ditan_buffer vdd vss in_a in_b out vb_sf vb_tail bias_en bias_en_b fast fast_b

* FOLLOWER
xfollow vdd gate out out sky130_fd_pr__nfet_01v8_lvt w=100 l=0.18 nf=10 ad=29 as=29 pd=105.8 ps=105.8 $ 24 mS at 2 mA, body on out in its own p-well. L 0.18 halves gds against L 0.15

* TAIL
xtail out vb_tail tail vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=16 ad=23.2 as=23.2 pd=89.28 ps=89.28 $ wide for headroom, since the gate swing leaves out near 0.45 V
xdegen_1 tail vss vss sky130_fd_pr__res_high_po w=5.73 l=2.3 $ two units in parallel, about 100 ohm
xdegen_2 tail vss vss sky130_fd_pr__res_high_po w=5.73 l=2.3 $ second unit of the 100 ohm degeneration

* SUMMING CAPACITORS
xsum_a in_a gate sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1 pF. Large against the follower input so that the gate sits near the drains, which lowers the follower noise
xsum_b in_b gate sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ equal to xsum_a, so both drains weigh the same

* GATE BIAS
xbias_r vb_sf gate vss sky130_fd_pr__res_high_po w=0.35 l=150 $ 150 kohm with 2 pF at the gate, 300 ns

* FAST CHARGE
xfast_n vb_sf fast gate vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58 $ small, the fast pulse gives it hundreds of ns
xfast_p vb_sf fast_b gate vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=4.58 ps=4.58 $ carries the near-rail level alone at 1.62 V

* POWER DOWN
xoff_gate gate bias_en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58 $ minimum, only holds the gate asleep
xoff_tail vb_tail bias_en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58 $ minimum, only holds vb_tail asleep

* WIRE LOADS
cw_gate gate vss 10f $ wire estimate
cw_tail tail vss 5f $ wire estimate

.ends ditan_buffer
