.subckt ditan_buffer vdd vss in_a in_b out vb_sf vb_tail bias_en bias_en_b fast fast_b

* FOLLOWER
xfollow vdd gate out out sky130_fd_pr__nfet_01v8_lvt w=200 l=0.15 nf=20 ad=58 as=58 pd=211.6 ps=211.6 $ LVT at L 0.15, about 30 mS at 1.75 mA, body on out in its own p-well; wider and longer both added noise

* TAIL
xtail out vb_tail tail vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=16 ad=23.2 as=23.2 pd=89.28 ps=89.28 $ wide for headroom with out near 0.7 V
xdegen_1 tail vss vss sky130_fd_pr__res_high_po w=5.73 l=2.3 $ two units in parallel, about 100 ohm
xdegen_2 tail vss vss sky130_fd_pr__res_high_po w=5.73 l=2.3 $ second unit of the 100 ohm degeneration

* SUMMING CAPACITORS
xsum_a in_a gate sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4 $ 1.5 pF, large against the follower input so that the gate sits near the drains; 1 to 1.5 pF gave 0.03 dB of NF
xsum_b in_b gate sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4 $ equal to xsum_a, so both drains weigh the same

* GATE BIAS
xbias_r vb_sf gate vss sky130_fd_pr__res_high_po w=0.35 l=30.1 $ about 31 kohm with 3.2 pF at the gate, 100 ns, so the gate settles between fast and ready

* FAST CHARGE
xfast_n vb_sf fast gate vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58 $ small, the fast pulse gives it hundreds of ns
xfast_p vb_sf fast_b gate vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=4.58 ps=4.58 $ carries the near-rail level alone at 1.62 V

* POWER DOWN
* Asleep the gate sits at vdd, not vss: the drains fall by about 1 V when bias_en rises, and from
* vss the summing MIMs would throw the gate to -0.7 V, 2.7 V below the follower drain.
xoff_gate gate bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58 $ minimum, holds the gate at vdd asleep
xoff_tail vb_tail bias_en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58 $ minimum, only holds vb_tail asleep

* WIRE LOADS
cw_gate gate vss 10f $ wire estimate
cw_tail tail vss 5f $ wire estimate

* WELL JUNCTIONS
* Estimate from the well the drawn follower will need (device plus 1.5 um all round), to be
* dropped once the buffer is drawn. A capacitor from the kit's junction data, as in the core.
cwell_follow out vdd 82f $ isolated p-well of xfollow on out over the deep n-well on vdd, 234 um2 and 61.4 um at 1 V reverse

.ends ditan_buffer
