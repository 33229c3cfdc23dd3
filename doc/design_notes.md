# DITAN design notes

Each entry is a failure met while designing, with its cause and the fix. Figures come from `signoff sim` runs of the scratch or project benches named beside them, on the schematic.

## Core

- **NF of 4.7 dB at 100 MHz.** The nfet_01v8 CS device at L 0.15 um has a flicker corner near 100 MHz (0.95 of F - 1 at 100 MHz in a core-only `.noise` run at tt). The CS nMOS became nfet_01v8_lvt 150/0.25, which shows no flicker at 100 MHz in the kit models.
- **CS side gain of 2.3 against 3.5.** At L 0.15 the CS devices' gds (1.4 mS nMOS, 2.7 mS pMOS) was a third of the load conductance. Both CS devices moved to L 0.25.
- **CG side gain of 2.7 at 350 ohm.** The CG nMOS output conductance at L 0.15 was too high. It moved to L 0.25.
- **Input conductance stuck at 18.1 mS with R_CG 430 ohm.** More current for gm pushed both CG devices into triode. R_CG went back to 360 ohm.
- **CG pMOS at W 120 had 0.10 V of headroom and gm/Id of 5.6.** Its Vdsat is 0.31 V at L 0.35. It was widened.
- **Balance and the noise null want different CS currents.** At 2.5 times the CG current the CG noise cancelled but the CS side was 1.2 to 1.3 dB stronger. The CS current was set for gain balance (2.1 times), because the noise cost of a small cancellation error grows with its square while the imbalance grows linearly.
- **CG headroom at ss_hot.** With the first sizes, constant gm pushed 1.25 mA through 423 ohm per load at 1.62 V, leaving 46 mV of Vds - Vdsat, S11 of -8.5 dB and 1.9 dB of imbalance. Hot, not fast, limits R_CG. The CG pair was widened toward weak inversion (nMOS 200/0.25, pMOS 300/0.35) with two thirds of the gm in the nMOS, so 0.84 mA gives 20 mS at tt, and the margin at ss_hot became 0.26 V in a core-only run.
- **Core sleep current of 1.38 uA at ff_hot after the CG pair was widened.** Asleep the CG stack leaks roughly the geometric mean of its two devices' off currents, so the leak grew with width. A sleep switch at the rail end of the CG pMOS load brought it to 0.015 uA. As a result X no longer rests a threshold below vdd asleep, as first planned, but at vdd (1.80 V at tt), so every wake from sleep starts with X about 0.85 V high. The wake bench covers that case with the 1 nF starting at vdd.

## Buffer

- **Tail out of saturation at ss_hot.** The first tail (nfet_01v8 40/0.5) needs a Vdsat of about 0.33 V at 2 mA and kept 5 mV of margin with the follower gate at 1.4 V. The tail became 80/0.5 and the follower gate level 1.45 V, for 0.17 V of margin.
- **Follower gain of 0.81 at ff_hot and 860 MHz.** At L 0.15 the follower's gm/gds is about 14. L 0.18 and W 100 halve gds.
- **Follower noise over its share.** The kit's follower channel noise is 1.6 to 3 times the long-channel value, and feeding the gate through capacitors raises the output noise further (67 ohm equivalent with a stiff gate, 126 ohm through 0.9 pF). The summing MIMs went from 0.45 pF to 1 pF, which brought the buffer to 115 ohm at tt. The buffer pair still adds about 0.38 to F - 1 at tt and 0.6 at the hot corners, against a share of 0.15.

## Bias and start-up

- **Follower and tail generators starved (24 uA of 50 uA).** Stacking the follower replica on the tail replica needs about 1.8 V. They became separate branches.
- **pMOS mirrors short of headroom.** pfet_01v8 at L 1 has a threshold near 1 V, so the mirrors needed 1.17 V at 45 uA. They became pfet_01v8_lvt.
- **Bias sleep current of 0.87 uA at ff_hot.** The LVT mirror pMOS leak about 0.1 uA each at Vsg = 0, and the CG sink gate floated up to 0.23 V. The mirror sources now sit on a rail switched by a standard-Vt pMOS, and the sink gate is pulled down asleep (0.099 uA).
- **CS pMOS replica current collapsed at ss_cold (0.38 mA in the core).** A MOS level shift of about 0.65 V between replica drain and gate pushed the replica's sink into triode. A resistor level shift of 0.4 V replaced it on both CS replicas.
- **Replicas sized for the first core.** With the second core the first bias gave 1.96 mA in the CG stack, 0.1 mA in the CS pMOS, 12.4 dB of gain and -1.8 dB of imbalance at tt. Every replica was re-ratioed to the second core's devices and current densities.
- **A resistor-topped CG replica could not hold X near its best level.** Its drop grows with temperature, so vb_cgp fell to 0.06 V at ss, -40 C with low resistors. The replica's mid-node is now held by a divider, with a weak-inversion top source and bottom sink fed from one reference branch.
- **CS nMOS current ratio swung from 3.2 to 4.4 over the corners.** A fixed level-shift current let the replica Vds move 0.2 V away from the core's, and DIBL followed. A drain-to-gate resistive divider replaced it.
- **vb_sf ranged from 1.22 to 1.61 V over the corners.** Its offset was a current times a resistor, which rises with temperature. An nMOS diode replaced the resistor (1.44 to 1.52 V).
- **CS to CG ratio of 3.0 left the imbalance negative at every corner** (-0.30 dB at tt, -0.98 dB at ss_cold with the real buffers). The bias sets about 2.8.
- **The reference stayed off after a short en gap.** The first start-up re-armed only through a pull-up that acted asleep, so after a 5 ns gap kick was empty and arm low. The extended startup bench reproduces it on the first start-up: every gap case ends fully off at ss_cold. A whole-circuit wake with a 5 ns gap at ss_cold read 9.8 dB at ready against 13.5 dB, still moving, and the first circuit's wake bench at ss, -40 C, vdd 1.62 V, vccd 1.98 V had no settled gain after the gap (`make crossings` on the first circuit). ditan_startup now keeps no state. A one-finger copy of the reference diode pulls the sense node (starved) down against a 0.7 to 2.1 uA pull-up, and a pMOS injector into kick is on while starved is high.
- **The start pulse edge moved the running reference by 4%.** With the start pull-up switched at its gate, the edge coupled through the sense device's gate capacitance into kick. Each pull-up is now a fixed long device with a small switch in series.
- **The wake edge threw starved 0.46 V below vss.** With the switch at the vdd end of the main pull-up, the long device's channel charge came out of starved. That switch now sits at the starved end.
- **The start pulse fired the injector into a running reference at 1.98 V with high resistors.** A start switch at the starved end dumped the charge held between the two devices onto starved (settle 86.9 ns at ss, -40 C, vdd 1.98 V, vccd 1.62 V). The start pull-up is switched at its vdd end, and start_b falls through an L 4 nMOS so that the pull-up turns on over a few ns.
- **The start pull-up's mid-node swung to -1.1 V at every wake.** Between its switch and the L 8 pull-up, start_top had only about 1 fF, so the long device's channel charge drove it below vss and the switch saw 3.1 V from gate to drain at ff_hot (`make device-voltages`). A 4 x 4 um MIM to vdd now holds it.
- **pfet_01v8 at L 0.15 leaks about 90 nA/um at ff_hot, against 1.8 pA/um at L 0.25** (an .op of 10 um devices at Vsg = 0). Every pMOS of ditan_control and ditan_startup that is off asleep is at L 0.25 or more, and ditan_control adds 1.4 nA asleep at ff_hot.
- **A 2 ns en gap never reached the enable lines at ss_cold.** The control buffers swallow it, so a gap case timed from the enable line had no edge to start from and the bench refused it. Gap cases are timed from en at the control input, on vccd.

## Corners step: core, buffer and bias

The second core moves more of the CS gm into an L 0.18 LVT CS nMOS, shortens the CG nMOS to L 0.18 and raises the loads (unit res_high_po of about 2.23 kohm, R_CG four units on the nMOS side and five on the pMOS side, R_CS 13 units on each). The failures met on the way:

- **Kit well diodes give false DC current.** The kit's sky130_fd_pr__model__parasitic__diode_pw2dn (and _ps2dn) carry a series resistance of about 1e-9 ohm (rs = 900e-12 scaled by the area). With both terminals far from ground, ngspice solved the diode current to within 2^-14 A only: 61 uA in a DC sweep of 0 to 2.2 V reverse, 28 uA of false current through the CG nMOS p-well junction asleep at ff_hot, and a whole-circuit operating point that would not converge at ff_hot with the follower well diode on a floating out. The well junctions became capacitors at the working bias, taken from the kit's junction data (pw2dn 0.273 fF/um2 and 0.29 fF/um at 1 V reverse, measured with .ac on the kit model; n-well 0.092 fF/um2 and 0.58 fF/um at zero bias from the kit's ps2nw card).
- **Follower gates driven to -0.76 V at every wake (first circuit too).** Asleep the CG pMOS drain and the CS pMOS drain float near vdd and are pulled to their rails when bias_en rises, so the summing MIMs throw each follower gate about 1 V below vss before fast starts. The follower then sees 2.7 V from gate to drain at ff_hot. Asleep the follower gates and vb_sf now sit at vdd (pMOS pull-ups in place of the pull-downs), and the level replica is opened by a switch at its foot so the pulled-up vb_sf draws nothing; the wake step now takes the gates down from vdd._hot)
- **A pull-down on out asleep added 3 uA of sleep current.** With out at vss the wider LVT follower (200/0.15, gate at 0 V, 1.98 V across it) leaks about 1.5 uA at ff_hot; floating, out settles where the follower and tail leakages meet. The pull-down was removed.
- **CS nMOS gate-drain 2.11 V at wake from X at vdd, ff_hot (R7).** bias_en wakes the CG stack about 85 ns before fast, X falls about 0.3 V in that time, and the coupling MIM pushes 20 uA through the gate resistor, so the gate sat 0.1 V below vss with the drain at vdd. The coupling MIM went back to 4 pF and the gate resistor from 40 to 31 kohm (tau 124 ns): 1.985 V.
- **CG pMOS in triode at ff, 105 C, 1.62 V, low resistors (k10 sizes, -29 mV).** With R_CG about 560 ohm on both sides the stack drop left the pMOS too little Vsd; a 20 percent wider pMOS bought only 12 mV, because its Vdsat at L 0.35 barely moves. The pMOS load became five units (about 450 ohm) against four on the nMOS side, which also raised S11 at ss_hot from -7.70 to -8.4 dB (the pMOS gds no longer divides the input conductance). Cost 0.09 dB of NF at ss_hot (equal loads: 4.51 dB, S11 -7.63 dB, CG top source short of headroom).
- **X placed at a fixed share of vdd.** The replica divider held X near 0.53 vdd, but the ideal X (equal CG margins) moved only about 0.45 V per volt of supply, and the CG top source current rose 20 percent from 1.62 to 1.98 V, so the nMOS margin fell to 33 mV at ff_hot while the pMOS had 176 mV. The reference and its pMOS mirrors went to L 2 (reference supply sensitivity 11 to 6 percent), the CG top source got a line of its own in deep weak inversion, and the divider was re-ratioed: every CG margin is now 75 mV or more.
- **CG top source at 9 to 24 mV (xmp_cgtop).** At 1.62 V the top source has 0.16 V across it; in moderate inversion its Vdsat was 0.16 V. Widening it on top_gate put 37 pF on that line, which then took 800 ns to settle at wake. It now sits on its own diode line (xmp_cgtopdiode, xmn_cgtopref) at about 0.1 uA per square.
- **Follower-level source in triode at 1.62 V (xmp_sfsrc, -17 to -34 mV).** vb_sf sat at 1.44 V. An LVT foot diode in the level replica lowers vb_sf and the follower outputs by about 0.1 V; all margins are now 51 mV or more.
- **vb_sf dragged by the follower gates.** While fast ties the gates to vb_sf, the drains move by hundreds of mV and their charge pulled vb_sf 70 to 100 mV low at the end of fast, with a 500 ns recovery through the weak replica. The level replica now runs at 32 uA through 2 kohm into 4 pF, and the follower gate resistor is 31 kohm (100 ns with 3.2 pF).
- **CS gate bias lines settle slowly after fast.** The CS replicas' shift resistors (43 and 105 kohm) made vb_csp and vb_csn high-impedance, so the CS gates still moved 10 to 17 mV 1 us after ready. The resistors are 2.5 times smaller with matching currents.
- **Power 22.8 mW at tt with low resistors (op).** The constant-gm reference is strongly inverted: its current rises 28 percent with low resistors, against 17.6 percent for 1/R. The followers now take a PTAT current from two weak-inversion nMOS four times apart in density over a res_high_po (ptat cell), which rises only as 1/R (+18.6 percent) and holds its share hot. A non-degenerated tail from an R-independent mu Vov^2 current was tried: +6 percent with low resistors, but 17 percent less current at ss_hot and +0.08 dB NF there, so it was dropped. The CS pMOS current moved to the CS nMOS (2.7 to 1.9 mA at tt): 17.8 mW at tt, 21.9 mW at tt_low.
- **PTAT current for the CG stack broke the balance.** Taking the CG sink and top from the PTAT line made the stack current track 1/R, but the imbalance spread over the corners grew from 0.8 to 1.5 dB (ff vs ss), so the CG stack stays on the constant-gm reference.
- **Gate-drain stress beyond R7.** Waking from X at 0 V at ss, -40 C, 1.98 V, X rising throws the CS pMOS gate 0.35 V above vdd before fast while its drain sits at vss: 2.33 V gate to drain (xccsp 9.6 pF through 15 kohm). Not mended; the gate is only held from the moment fast rises. After the second wake the CS-side follower gate reaches 2.27 V (0.29 V above vdd, drain-to-body of the fast-switch nMOS).

## Core layout

The core is drawn by `layout/ditan_core.tcl` on the kit's generators, with the painting, via and device procedures in `layout/paint.tcl` (`make layout`). It measures 202.5 x 227.9 um (46,142 um2, `signoff run signoff/ditan_core.toml`) and passes both DRC decks and LVS in `signoff run signoff/ditan_core.toml`. The CS devices sit at the left over and under their coupling MIMs, with the small devices on each CS gate (fast-charge switches and clamp) in the same row at their left and the gate resistors at the left of the MIMs. The rf_in spine runs between them and the CG devices, and the CG units take the left end of the load array, beside the CG devices, so the CG drain tracks are 28 and 39 um long. A linear gradient along the array then shifts R_CG against R_CS by its slope over about 40 um.

Each signal-path device has fingers of 2 or 2.5 um contacted at both ends, in two sub-rows on a shared guard ring. A metal1 strap runs along every pad row, over poly and local interconnect rows where the pads are closer than the poly spacing (L under 0.25 um), and a gate comb at one or both device ends takes a metal4 feed straight from the MIM plate below or above it. Metal3 straps over each device join its source and drain bars, the sources straight down into the rail's metal3 strap and the drains up to the row channel. `make layout` writes `build/layout/ditan_core.gates` (fingers, contacts and gate wiring) and `build/layout/ditan_core.em` (every landing, strap, track and rail probe on the three branch paths). The gate resistance from the records, with the fingers' share as R_sheet W / (12 L) plus half of one cut and its neck per finger:

| device | fingers | fingers' share | wiring | total | budget |
|---|---|---|---|---|---|
| xcsn | 100 x 2.0 um, L 0.18 | 1.41 ohm | 0.44 ohm | 1.85 ohm | 2 ohm |
| xcsp | 108 x 2.5 um, L 0.25 | 1.27 ohm | 0.45 ohm | 1.72 ohm | 2 ohm |
| xcgn | 80 x 2.5 um, L 0.18 | 1.91 ohm | 1.06 ohm | 2.97 ohm | 5 ohm |
| xcgp | 120 x 2.5 um, L 0.35 | 1.01 ohm | 1.62 ohm | 2.63 ohm | 5 ohm |

Every element of `ditan_core.em` carries its ff_hot design current (6, 3.6 and 1.7 mA) within the kit's 90 C rating times 0.55. The closest are the CS pMOS sleep switch's drain landing and its via3 onto rail_csp (15 cuts at 3.6 mA, 0.91 of the rating) and its 0.55 um source straps (0.88). The rails are metal1 under a 2.5 um metal3 strap, with vdd and vss pins at both ends and at the middle of every strapped device that takes branch current.

The CS coupling capacitors are each an m3 MIM under an m4 MIM sharing the metal4 plate on the CS gate, with the metal3 and metal5 plates on rf_in. One nMOS capacitor of about 0.15 pF trims the CS nMOS drain (xcphn, sized at the top of the script and in the schematic; Phase balance below). The CG drain wiring, extracted (fF):

| net | total | to rf_in | to the opposite CS drain |
|---|---|---|---|
| d_cgn, first drawing | 94.1 | 42.7 | 15.0 |
| d_cgn | 61.5 | 21.8 | 2.5 |
| d_cgp, first drawing | 112.4 | 55.0 | 16.6 |
| d_cgp | 75.7 | 29.8 | 5.7 |

The extraction puts 837 fF on rf_in against 782 fF before, and the core alone loads X with 1.32 to 1.53 pF asleep (`core_input`), against 1.19 to 1.45 pF. The drawn wells are still smaller than the schematic estimates (isolated p-well 205 um2 against 243 um2, CG pMOS n-well 355 um2 against 412 um2). The whole circuit on this core, with the bias block unchanged (`signoff sim signoff/ditan.toml BENCH --corner C --out build/try`):

| figure | corner | first drawing | this drawing |
|---|---|---|---|
| nf_max_db | ss_hot | 4.79 | 5.14 |
| s11_max_db | ss_hot | -7.61 | -7.24 |
| gain_min_db | ss_cold | 15.44 | 14.74 |
| imbalance_db, worst of 30 | tt | 0.75 | 1.16 |
| phase_error_deg, 30 samples | tt | about 8.8 | 2.9 to 3.4 |

- **rf_in shorted to vss and vdd on the first extraction.** The generator's metal1 on the left side of a guard ring runs to the ring's corner, and the rail overlapped it on the two CG devices whose rings sit on rf_in. A ring on a signal net is now placed 0.6 um farther from its rail.
- **Both gate resistors open.** A 0.5 um metal4 pin leaves no room for a legal via3, and Magic drops the cut without a warning. Every pin is at least 0.6 um wide.
- **met1.1 and mcon.2 at ring corners, in both decks.** The generator draws a metal1 notch and close contacts where a left-side via row meets a top or bottom one. Rail-tied rings get metal1 on their rail side only, and only a ring tied to the source gets the left side.
- **Contact spacing on painted tap rings.** Contacts of touching sides came closer than their spacing. The side contacts stop 0.2 um short of the corners.
- **Broken devices with `units microns`.** The generators drew contacts over the gates. The script keeps the default units with `snap internal` and puts every coordinate on a 0.005 um grid.
- **MIMs clamped to 30 um.** The MIM generator silently clamps w and l, so the script passes wmax and lmax of 100 to draw the schematic's MIMs whole.
- **Fingers of 9 um for a 270/27 device.** Tcl integer division truncated the finger width. It is computed in floating point.
- **A 1 um single-finger nMOS failed metal spacing.** Source and drain via rows had no room. A single finger under 1.5 um now gets both bars over the whole finger and metal only as wide as the via.
- **An area row alone was refused.** A kind-analog configuration needs a row measured by a bench, so the core's own row is its input capacitance asleep (`core_input`), and the area is a goal.
- **CS nMOS current 23% low at ss_hot on 2 um fingers.** The kit's models are binned by finger width, and at ss_hot near threshold an LVT nMOS at L 0.18 carries 4.6 uA/um on 2 um fingers against 5.8 on 4 um and 7.0 on 10 um (Vgs 0.69 V). The bias replica of the CS nMOS is one 4 um finger and was set at tt against the first core's 10 um fingers, so the redrawn CS nMOS drops from 1.036 to 1.168 V at its drain. The low CS gain gives the NF, gain and imbalance losses in the table above, with every sample's imbalance on the same side. A scratch copy of the bias with the replica as two 2 um fingers and xmp_csnsrc 17% wider brought the drain back to 1.038 V and read NF 4.95 dB, S11 -7.21 dB, gain 15.32 dB, imbalance 0.36 dB worst and phase error 3.6 to 4.1 degrees. The bias was then retuned (Bias for the redrawn core, below). The CS pMOS moved 7% up and the CG stack 2.6% down for the same reason, and the core's fast-charge replicas (11 and 8.5 um fingers) no longer match the CS devices' bin, which the wake bench has not been run on.
- **CG drain wiring of 60 fF a device, half of it to rf_in.** The generator's full-length source and drain metal1 strips face each other along every finger, and the drain bar ran 0.16 um from the gate strap. The CG devices now keep metal1 on their own bar's half of each strip (`cover`), 0.6 um between bars and 0.2 um back from the straps: 33 fF on a lone CG nMOS, with the metal1 straps below.
- **CS gate-to-drain wiring of 18 fF, multiplied by the CS gain onto rf_in.** Short fingers put five times as many strip ends beside the gate wiring. The CS drain now lies in a middle bar between two source bars, with metal1 on the middle 30% of its strips, and every gate strap is metal1 alone: 9.5 fF on gate_csn and 11.2 fF on gate_csp. Half-length source strips were not used, because local interconnect alone along half a strip would degenerate the CS gm by a few percent.
- **More capacitance on rf_in.** The stacked MIMs' metal3 plates face the substrate from rf_in (about 60 fF), four times as many CG gate pads and their straps lie over the wells on rf_in (71 fF to vb_cgn and vb_cgp against 25 fF), and the CG wells grew with the pad rows. Part of it is offset by the CG drains (52 fF to rf_in against 98 fF), and the rf_in spine now reaches only 12 um into each MIM row. S11 at ss_hot reads -7.24 dB against -7.61 dB.
- **met3.2 at the gate combs.** A comb's metal3 came 0.23 um from the rail's strap, and the last source strap 0.19 um from a right comb. The comb's via stack stops 0.5 um short of its rail end, and the straps over a device end 0.5 um inside its ring.
- **capm.11 under the CG gate decoupling MIM.** The metal3 that joins cdcgp's bottom plate to the vss column ran 0.6 um under the MIM. It runs 1.4 um under it, and only its stem climbs into the plate, well inside the MIM's edges.
- **via.5a on the CG source rings.** A via1 on the generator's 0.23 um ring metal had 0.055 um of metal1 on every side. Each such via sits on 0.36 um of metal1.
- **met1.2 between stacked CG rings.** The generator's left-side metal1 stops 0.09 um short of the corner that two sub-rows share. It is painted across.
- **li.3 and met1.2 with a whole strip anchored.** Asked for a 100% strip anchored at one end, the generator shifts it past the strip's end. Whole strips take no anchor.
- **CS nMOS gate feeds of 0.34 ohm.** xccsn sat at the bottom of a row set by the 50 um decoupling MIM, so its feeds ran 29 um. It sits at the row's top: 0.20 ohm.
- **CS gates loaded by their own wiring (gate_csn 90.7 fF to the rails, gate_csp 109.3 fF).** Through the coupling MIMs this capacitance loads rf_in, and at ss_hot the whole circuit read NF 5.02 dB and S11 -7.24 dB. The fast-charge switches, clamps and gate resistors sat at the far end of the rows, so each CS gate ran 170 um of metal3 through its gate channel, both row channels and two links, beside vss and vdd tracks. Without any of that wiring a scratch extraction still read 61 fF on gate_csn and 75 fF on gate_csp. Each CS gate's three small devices now sit in the CS device's own row, left of its left comb, and reach the comb in metal3 across the row. The transmission-gate device of the other type has its guard ring tied to the supply track of the row channel. Each gate resistor stands at the left of its coupling MIM and joins the plate in metal4, and no CS gate has a track. This gave 63.0 fF on gate_csn and 77.3 fF on gate_csp.
- **Gate pad rows and straps over the n-well and the guard rings.** At L 0.25 the pads keep the 0.21 um poly spacing, but the CS pMOS still had poly and local interconnect rows along them. The shared pad rows had one 1.25 um metal1 strap over the guard ring between the sub-rows, and the channel-side strap was 0.83 um. The poly rows are now painted only where the pads are closer than the poly spacing, and every pad row has its own strap 0.33 um wide. gate_csp fell from 58.5 to 48.7 fF to vdd, and the gate wiring rose by 0.09 to 0.10 ohm on the CS devices and by 0.29 and 0.56 ohm on the CG devices, within their budgets. The narrower CG straps took rf_in from 42.4 to 40.1 fF to vb_cgp and from 29.0 to 27.8 fF to vb_cgn. With both changes the whole circuit reads NF 4.96 dB and S11 -7.41 dB at ss_hot (noise and match benches), 5.00 dB in the gate-noise bench, and a phase error of 4.1 degrees (balance, ss_hot, no mismatch), against 5.02 dB, -7.24 dB, 5.06 dB and 4.0 degrees before. The em bench reads a worst ratio of 1.3 at ff_hot.
- **CS gates still at 60 and 67 fF to the rails, against 30 fF.** Scratch extractions of variants show where the rest lies on gate_csn. About 18 fF is coupling to the CS device's own source strips, bars and diffusion (21 fF on gate_csp). It does not change with the width of the metal3 source straps, and moving the source bars 0.11 um farther from the gate straps took only 1 to 1.5 fF. The pads, their poly rows and straps take most of what remains, and the MIM's metal4 plate beyond its metal3 plate takes 6 fF (10 fF on gate_csp). The feeds take about 6 fF. A lower figure needs a different finger plan, not different wiring.
- **rf_in still at 218 fF to vss, vdd, vb_cgn and vb_cgp, against 150 fF.** Only the CG straps were changed for it. By the extraction's area figures, the stacked MIMs' metal3 plates give about 60 fF to vss, the CG pMOS n-well (355 um2) about 37 fF to vss and the CG nMOS p-well over its deep n-well (205 um2) about 25 fF to vdd. The device and MIM sizes fix these, and no variant was extracted for them.
- **Sleep switch via1 read 1.5 times their rating.** The current record gave each bar the device's whole current, where a 10 um finger has two bars of each net. Each bar takes its share.

## Bias for the redrawn core

The core's signal-path devices moved from 10 um fingers to 2 and 2.5 um ones, which fall in another bin of the kit's models. Figures below come from `signoff sim signoff/ditan.toml balance --corner C --samples 0` with the schematic core at the new finger counts (`--schematic`), and from the same bench on the extracted core of commit 0229cc8.

- **CS replicas in other bins than the core.** The CS nMOS replica was one 4 um finger and the CS pMOS replica one 5.4 um finger, against the core's 10 um fingers, and the CG replicas had 10 um fingers. Every replica now has the core's finger width: the CS nMOS replica two 2 um fingers (still a fiftieth), the CS pMOS replica two 2.5 um fingers (a fifty-fourth, with its sink and shift source scaled by 50/54), and the CG replicas 2.5 um fingers. With the replicas matched the CS nMOS current fell 9% at tt (3184 to 2906 uA), because the 4 um replica had been copying high.
- **CS nMOS current moved against the CG current over the corners.** With the matched replica the ratio of CS nMOS to CG current ran from 3.37 at ss_cold to 3.99 at ff_hot, against 3.71 to 3.87 on the first core, and the extracted imbalance read -0.91 dB at ff_hot without mismatch and 1.89 dB at the worst of 30 samples. The replica's drain-to-gate divider took 14 uA of the source's 80 uA, and its share fell from 31% at ss_cold to 11% at ff_hot. The divider now runs at half its current (both resistors twice as long), and the source is back at 324 um, so the CS nMOS keeps its tt current.
- **Imbalance still off centre after the divider change** (extracted, no mismatch: tt +0.35, ss_cold +0.10, ss_hot -0.12, ff_hot -0.79 dB with the source at 292 um). Less CS nMOS current moves every corner by only +0.12 dB for 5% of current and costs NF. A fourteenth R_CS unit on the nMOS side lowers that drain's gain by 7% and moves every corner by about +0.23 dB (tt +0.48, ss_cold +0.30, ss_hot -0.02, ff_hot -0.66 dB), at 0.004 dB of NF at ss_hot. It also makes the CS nMOS drain faster, which costs 0.45 degrees of phase.
- **The imbalance has a strong temperature slope in the fast corner.** On the extracted core the nominal imbalance is +0.82 dB at ff, -40 C, 1.98 V, low resistors and -0.79 dB at ff_hot (-0.97 dB at 1.62 V). The first circuit's schematic had the same slope, +0.67 to -0.32 dB. The locked corners and the skewed crossings hold it; ff at -40 C is not a locked corner and is not in the crossing list.
- **The extracted core's mismatch draws move with its device count.** The extraction gives every finger its own device, so the order of the mismatch draws changes whenever a device is added to the core. The worst of the 30 fixed-seed samples moved by up to 0.3 dB of imbalance and 0.3 degrees of phase between layouts with the same nominal figures. Each row was judged with the margin that this leaves.

## Phase balance

The CG drains sit behind 450 to 560 ohm and lag the CS drains. The redraw took the CG drain wiring from 94 and 112 fF to 62 and 76 fF (Core layout), which left a phase error of 6.9 degrees at ss_hot without a trim (extracted, no mismatch), against about 10 degrees on the first drawing. The rest is trimmed by MOS capacitance on the CS side, which costs NF because the CG noise null wants the CS path to lead.

A study on the extracted netlist (the trim devices' widths edited in a copy, `signoff sim` on a scratch configuration, ss_hot, no mismatch) showed that the capacitance buys more phase for its NF on the CS nMOS drain than on the CS pMOS drain:

| trim | NF dB | phase error deg |
|---|---|---|
| 0.1 pF on each CS drain | 4.958 | 4.51 |
| 0.2 pF on the CS nMOS drain | 4.958 | 4.00 |
| 0.2 pF on the CS pMOS drain | 4.966 | 4.78 |

The trim is therefore one nMOS capacitor on the CS nMOS drain (gate on d_csn, source, drain and body on vss, L 1 um). Three sizes were drawn and run on the whole circuit (`signoff sim signoff/ditan.toml gate_noise noise --corner ss_hot` and `balance --corner tt,ss_hot --samples 30`, extracted core):

| attempt | NF dB | NF with gate resistance dB | phase error, worst of 30 at ss_hot | at tt |
|---|---|---|---|---|
| 1: 0.1 pF on each CS drain (the drawing of commit 2bc5dd6 with the fourteenth R_CS unit) | 4.958 | 5.002 | 4.99 deg | 4.69 deg |
| 2: 0.18 pF on the CS nMOS drain | 4.942 | 4.986 | 5.25 deg | 4.87 deg |
| 3: 0.15 pF on the CS nMOS drain (kept, commit 0229cc8) | 4.933 | 4.978 | 5.72 deg | 5.28 deg |
| 0.1 pF on the CS nMOS drain | 4.919 | 4.963 | 6.52 deg | 5.97 deg |

The first attempt meets the phase row but puts the noise figure with gate resistance over 5 dB at ss_hot, and every trim that meets the phase row at ss_hot over the samples leaves that noise row within 0.01 dB of its limit. The noise rows come first, so the trim stays at 0.15 pF and the phase row stays in `signoff/pending` with its best figure. The band's worst phase error, at 860 MHz, is 5.9 to 7.4 degrees at tt over 200 samples (`make mismatch`).

## Noise with every effect counted

The gate-noise bench inserts each drawn finger's resistance and its gate wiring from `build/layout/ditan_core.gates`. It was checked once against Magic's RC extraction of the drawn core (`signoff sim benches/corners/rc_check.toml noise --corner ss_hot` on commit 4224d8f). The RC netlist was then copied with every resistor shorted except those of chosen nets, and each copy ran the noise bench on a scratch configuration:

| netlist | NF at ss_hot dB | over C-only |
|---|---|---|
| C-only extraction | 4.933 | |
| RC, every resistor shorted | 4.933 | 0 |
| RC, gate nets only (gate_csn, gate_csp, vb_cgn, vb_cgp) | 4.986 | +0.053 |
| gate-noise bench | 4.978 | +0.045 |
| RC, vss only | 5.174 | +0.241 |
| RC, rf_in only | 5.023 | +0.090 |
| RC, vdd only | 5.009 | +0.076 |
| RC, every resistor | 5.380 | +0.447 |

On the gate nets the two agree within 0.008 dB. Magic places each finger's gate terminal at mid-finger, so for a finger contacted at both ends it reads the poly as R_sheet W / (4 L), three times the distributed value that the bench takes, which explains the small excess. The rest of the RC figure comes from nets that the bench does not cover:

- The CS nMOS sources reach the vss port through 3.0 ohm on average, and 2.97 ohm of it is common to every finger. The RC netlist takes one of the rail's five vss pins as the port, and the CS nMOS current runs along the rail to it. With the vss label at the CS nMOS alone (a scratch layout), the same run read 5.27 dB, and the sources' own path was 0.95 ohm (+0.13 dB).
- The input spine puts 2.7 to 4.1 ohm between the rf_in pin and the CG nMOS sources, and 4.8 ohm on average to the CG pMOS sources.
- The CS pMOS sources reach the vdd port through 4.4 ohm on average.

So with every resistance counted the noise figure at ss_hot is 5.27 to 5.38 dB, over the specification's 5 dB. The locked noise row and the gate-noise row hold only because the sign-off extraction is C-only and the bench counts the gate nets alone. `signoff/pending` lists this. The next layout pass needs wider, more parallel source straps on both CS devices with a supply pin at each, and the input pin at the middle of the spine.

## Current paths

`signoff sim signoff/ditan.toml em --corner ff_hot` on commit 4224d8f simulates ditan_analog awake with the extracted core, sums the drain currents of the fingers of each branch (CG stack 1.42 mA, CS nMOS 5.71 mA, CS pMOS 3.02 mA), and holds each of the 567 drawn elements of `build/layout/ditan_core.em` to the tech LEF's 90 C rating times 0.55. The worst ratio of rated to actual current is 1.31. The closest elements of each kind:

| path | layer | elements | current mA | rating mA | ratio |
|---|---|---|---|---|---|
| CS nMOS drain track, each half | met3 | 2 | 5.71 | 7.48 | 1.31 |
| CS pMOS sleep switch drain landing and track via | via3 | 2 | 3.02 | 3.96 | 1.31 |
| CS pMOS sleep switch source straps | met3 | 2 | 1.51 | 2.06 | 1.36 |
| CS nMOS drain landings | via2 | 10 | 0.57 | 0.79 | 1.39 |
| CS nMOS sleep switch drain landings and track vias | via3 | 6 | 1.90 | 2.64 | 1.39 |
| CS nMOS drain bars | via | 2 | 2.86 | 3.99 | 1.40 |
| CG source landings at the rf_in spine | via2, via3 | 8 | 0.71 | 1.06 | 1.49 |
| rail_csn track, each half | met3 | 2 | 5.71 | 8.98 | 1.57 |
| CS pMOS drain landings | via2 | 6 | 0.50 | 0.79 | 1.57 |
| CG source bars | met2 | 4 | 0.71 | 1.16 | 1.62 |
| CG sleep switch and CG load vdd tie track vias | via3 | 2 | 1.42 | 2.38 | 1.67 |
| CS nMOS source landings | via2 | 20 | 0.24 | 0.53 | 2.22 |
| CG drain landings and track vias | via2, via3 | 12 | 0.36 to 0.71 | 0.79 to 1.58 | 2.23 |
| CS pMOS source straps | met3 | 4 | 2.18 | 5.24 | 2.40 |

The load resistors' own current density and the local interconnect inside the generators' cells are not in the record, and the tech LEF gives no rating for local interconnect.

## Control nets

- **vccd ripple on the bias lines.** bias_en sat at vccd through its buf_4 and drove the bias's kick MIM and the core's sleep-switch gates, so vccd ripple reached out_p - out_n at -28 dB at 25 MHz and -42 dB at 100 MHz (supply bench on the first wiring). ditan_control re-buffers bias_en, start and fast on vdd and derives both complements there. It takes only the sequencer outputs that are low asleep, so no vdd pMOS sees a vccd-level gate asleep, and its input pMOS are at L 0.5 so that a 1.62 V high holds them off at vdd 1.98 V. The supply bench now reads -145 dB or lower at every corner and crossing, from gate coupling alone, because the bench has no substrate model.

## Benches

- **The supply measure skipped its ripple.** In an included control block ngspice reads `$name` as a comment, so `setplot $name` only listed the plots. The measure sweeps the ripple first and the gain second, and reaches the ripple with `setplot previous`.
- **Hand-run decks read the reference 11% low at ff_hot.** A relative SPICE_USERINIT_DIR missed signoff's `.spiceinit`. With an absolute path the figures agree with `signoff sim`.
- **`<` in a control block.** ngspice reads `<` in a `let` line as an input redirect, so a comparison silently became a file name and the power bench printed nothing. Comparisons use `lt` and `gt`.
- **Resistor temperature in `.noise`.** A source resistor given `temp=16.85` did not give the 290 K noise figure of a known divider (2.89 dB against 3.09 dB). The noise bench instead recomputes the source's noise at 290 K from the voltage gain that `.noise` reports, which gives the divider's 3.62 dB at 105 C exactly.
- **S-parameter run with one port.** ngspice's `.sp` needs two ports, so S11 is taken from `.ac` as 2 v(ext) - 1 behind a 1 V source and 50 ohm.
- **Singular operating point in the stability bench.** The balun's secondary had no DC path, so ngspice fell back to a transient operating point at every corner. A 1 Gohm from the secondary to ground gives it one.
- **Balun sign in the stability bench.** The first balun drew its primary current with the wrong sign, so port 2 saw a negative resistance and mu read 0.24. With the sign corrected mu is 1.67 at tt.
- **Sleep figures lost between runs.** The sleep bench runs twice (asleep by en, then by rst_n), and the second `tran` opens a new plot, so the first run's vectors were out of reach and the figure came out empty. The first run's currents are now carried over in ngspice variables.
- **A failed measure passed as a figure.** In the power bench a `meas` that failed left t_ready undefined, and the test on it was false, so ready held low still printed a power. Each measure now starts from a value that no real run gives (a negative time, a current flowing in), and any such value stops the figure. The sleep bench does the same.

## Whole circuit

- **CS gate bias lines dragged at wake.** With the 1 nF starting at 0 V, X rises about 0.95 V during the wake, and the fast-charge gates passed the charge of the CS coupling capacitors (9.6 pF and 4 pF) into vb_csp and vb_csn. vb_csp reached 1.07 V against 0.72 V, and the gain at ready was 13.6 dB against 15.4 dB settled (`wake` bench at tt). The core now holds each CS gate during fast at a local copy of its own level (a one-tenth replica pair, switched by fast), so the bias lines see only the gate resistors. The gain error at ready is 0.06 dB at tt.
- **Wake bench compared against an unsettled gain.** The first wake bench took the settled gain 490 ns after ready, where the gain was still rising 0.3 dB in 200 ns, and so passed a 1.8 dB error as 0.6 dB. The settled gain is now taken twice, 200 ns apart, and a wake whose gain still moves by more than 0.05 dB has no settled value and fails the bench.
- **Sequencer miscounted at ff_hot in the whole-circuit transient.** With a 0.5 ns step limit the counter's next state raced the gated clock, so start and fast ended after half their cycles and ready came 480 ns after en. A step limit of 0.3 ns or less gave the right sequence. The whole-circuit benches now bound the step through the charge tolerance instead (Bench cost and step control).
- **Outputs of the sequencer read by its own logic.** Synthesis used the bias_en port net as the flops' reset and the clock-gate input, so the analog load on bias_en (sleep-switch gates and the bias's enable kicks) sat on an internal net of the logic. Every output now has its own sky130_fd_sc_hd__buf_4, added when the netlist is mapped to SPICE.
- **RTL outputs unknown with en or rst_n low from time zero.** The flops' asynchronous clear only acts on an edge in RTL simulation, and an input low from its declaration gives none, so the state stayed unknown in Icarus and ready never rose. The clear is now driven from `always_comb`, which runs once at time zero after every procedure has started, so the clears see it rise. Every output is also gated with bias_en, so it is low asleep whatever state the flops hold.

## Output levels at ready (R5)

The own rows hold the output DC levels at ready within 20 mV (common mode) and 10 mV (differential) of their settled values. With the sequencer at 2, 12 and 18 cycles the extracted core read 33.9/61.3 mV at ss_cold and 34.2/43.2 mV at ss_hot, worst in the wake with the 1 nF starting at vdd (`signoff sim signoff/ditan.toml wake --corner ss_cold`). A probe of that wake at ss_cold, against the settled values, showed where it comes from:

| net | at fast falling | at ready | time constant |
|---|---|---|---|
| X (rf_in) | +43 mV | +4.6 mV | 105 ns (1 nF against the source and input resistances) |
| d_cgn | +194 mV | +33 mV | follows X, about 4.5 times |
| d_csn | +51 mV | +96 mV | CS gate relaxation, about 205 ns |
| vb_sf | -33 mV | -12 mV | about 250 ns |
| out_p | | -65 mV | |

X starts its small-signal settling only at about 500 ns. Before that vb_cgp comes down from vdd (about 210 ns), and the CG pMOS then slews X at about 2.6 mA through R_CG. The CG drains carry X's remaining motion to the CG-side follower gate after fast falls, and X's step reaches the CS gates through the coupling MIMs, which relax for about 200 ns after their holds open. At ff_hot a second term shows: the CS gates are held during fast at local copies that sit 16 mV (nMOS) and 32 mV (pMOS) off their settled levels.

- **Attempt 1: fast to count 19, ready at 20 (sequencer values only).** X has 280 ns more to settle when the follower gates are let go. Common mode and differential: tt 3.5/4.9 mV, ss_cold 11.9/12.8 mV, ss_hot 9.6/5.9 mV, ff_hot 6.7/13.6 mV (`signoff sim signoff/ditan.toml wake --corner C`, outputs on the first synchroniser stage). The differential stayed over at ss_cold and ff_hot, because the CS gates were released 40 ns before ready, near the peak of their drift from the copy levels.
- **Attempt 2 (kept): an X pull-down and the CS gate holds on a start pulse of 11 cycles.** A new leaf, ditan_wake, discharges X through a 120/0.35 LVT pMOS that takes the CG pMOS gate line while start is high, so from X at vdd it works in parallel with the CG pMOS, and from X at 0 V it stays off. The core's CS gate holds take start in place of fast (wiring in ditan_analog, so the drawn core is unchanged). Both release about 320 ns before fast falls, and the follower gates, still held, absorb the CS gates' relaxation and the last of X's motion. Figures on the first-stage sequencer: tt 2.1/1.8 mV, ss_cold 7.2/1.5 mV, ss_hot 6.3/1.2 mV, ff_hot 1.1/0.8 mV, and 6.1/0.7 mV at ss, -40 C, vdd 1.98 V, vccd 1.62 V. The pull-down puts about 90 fF on X, and S11 at ss_hot went from -7.76 to -7.61 dB and NF from 4.76 to 4.79 dB. ready moves to count 20, one cycle after the second synchroniser stage at about 921 ns (961 ns with a synchroniser miss).
- **Sleep current through the pull-down.** Wired straight to vss, the LVT pull-down at Vsg = 0 raised the sleep current at ff_hot from 1.60 to 2.18 uA. A standard-Vt series switch, off asleep, brought it back to 1.60 uA.

## Sequencer

start, fast and ready follow the second synchroniser stage, and one sky130_fd_sc_hd__dlclkp_1 with GATE = bias_en and not ready clocks every flop. ready now rises one cycle later than before, 840.8 ns after en at tt (`signoff sim signoff/ditan.toml wake --corner tt`).

- **Setup missed by 10.8 ns in the first flow run.** The 10 ns bound on en and rst_n also covers their combinational paths to the outputs, and an output delay of 20 ns was taken out of it. The output delay is 5 ns, a budget for the control buffers in ditan_analog, so the asynchronous paths keep 5 ns and the flop-to-output paths 35 ns.
- **Every slack read 0.000.** `sta::worst_slack_scene` returns seconds. The slack script converts with `sta::time_sta_ui`, and the parser refuses an unconstrained or non-finite slack.
- **A low-power-flow cell on the clock-gate enable.** The first synthesis used sky130_fd_sc_hd__lpflow_isobufsrc_1, which belongs to multi-supply flows. The abc step excludes the lpflow cells, and the enable is a nor2b_1.
- **Races in the testbench.** An en edge placed exactly on a check instant (1 ns after a rising edge, or on the falling edge) gave false failures. The bench never moves en or rst_n within 1 ns of a clock edge.
- **Keywords as names.** Icarus rejects `before` and `instance` as variable names.

## Real-number model

- **Bias lines as ideal sources in the core's block run.** They shorted the 4 pF CG gate decoupling, and the model read 17.45 dB against 17.00 dB at tt. Each line is now its level behind the admittance that the bias run shows at 500 MHz (0.028 dB).
- **Right-half-plane pole from a pole-zero fit.** Fitted through the 500 MHz point, the CS side and the CG pMOS drain (whose gain rises with frequency through the series summing MIM) gave a pole in the right half plane. The fit is made on each side's summed drains, with one zero or one pole for the magnitude and a delay for the rest of the phase.
- **Two core copies sharing bias-line nodes** coupled into each other's AC. Each copy has its own lines in a subcircuit.
- **ngspice echo.** `$&vec[1]` and `$&imag(v)` do not expand in `echo`, so each value goes into a scalar with `let` first. After earlier analyses the noise spectrum plot is not named noise1, so the deck uses `setplot previous`.
- **Icarus string reads.** `$fscanf` with `%s` into a `string` failed in vvp; a packed `logic [255:0]` works.
- **Slow model asleep.** The model cleared its delay line on every 10 ps step while asleep (17 s in vvp). It clears once per sleep (4 s).
- **Sequencer transient at a 1 ns step** let a clock edge through the gate that finer steps hold back, so ready came 40 ns early. The bench uses 0.2 ns.

## Benches after the output-level repair

- **The power bench printed nothing.** With ready at about 921 ns after en, ready crossed at 1021 ns into the bench, after the start of the averaging window at 1000 ns, and the bench refused the figure as it should. The window now runs from 1100 to 1300 ns, and the known-answer case with ready inside the window moved with it.
- **The startup bench stopped on an unknown subcircuit.** ditan_control gained the start_b output for the CS gate holds, and the bench's gap cases still used the old port list. They take the new list, and their start pulse lasts eleven cycles, as the sequencer now gives it; the figures did not move (91.5 ns worst settling, 32.2 uA lowest current).

## Benches after the redraw

- **make check failed on the CPU-time report.** The gate-noise and EM benches printed no CPU time, and `scripts/bench_times.py` refuses a command bench without one, so `.ci/run` on commit de3de6a exited 2 after every configuration had run. Both benches now print their own and their children's CPU time, from `scripts/bench_common.py`.
- **make mismatch stopped after its first corner set.** `signoff sim` exits non-zero when a sample misses a row (the phase row here), so the skewed corner and the summaries never ran. The target goes on past a missed row, and the summaries still fail on any sample that printed no figure.
- **A crossing run lost its layout.** `make mismatch` redraws the core, and `make layout` empties `build/layout` first, so the skewed crossing run started beside it found no GDS and no gate record for every bench on the core. It was run again alone. Targets that read `build/layout` are not run beside one that redraws it.
- **The EM bench would pass a circuit with no bias.** With every branch near zero current each path reads far inside its rating. A branch under 0.1 mA now fails the bench, with a test.

## Bench cost and step control

- **The wake bench timed out in CI.** CI on commit a3b91d1 failed after 2926 s: the wake deck took about 15 CPU-minutes a corner here (two 3.7 us runs at tt, 889 s of analysis) against its 20-minute bench limit, on a 2-core machine that ran it slower. Two causes. The 0.2 ns step limit held every run at 5 points a ns, settled or not, because it was what kept the sequencer right: the kit cells' internal nodes hold a few fC, under ngspice's default charge tolerance of 10 fC, so truncation error bounded no step at a clock edge, and with a 1 ns limit ready came 320 ns after en at tt (15 cycles early). And each of the four wakes was followed by its own 670 ns settle. The whole-circuit include now sets chgtol to 0.1 fC, so truncation error bounds the step at every clock edge, and the wake, power and sleep decks step up to 1, 1 and 2 ns between edges; with 1 fC ready was also right at tt. A clock with smooth edges and no breakpoints miscounted even so (at 0.1 fC ready never rose), so the bench keeps the pulse clock. A 6 mV tone sets no step either, so a 1 pF on a 1 GHz source, on only in the tone windows, holds 0.13 ns steps there; at tt the settled gain reads 16.769 dB, against 16.771 dB at a 0.1 ns limit and 16.762 dB at the old 0.2 ns. The runs are now 3.07 and 2.07 us: the settled gain and levels are taken once, from the first run, and the 5 ns gap follows the second run's ready. The deck now counts clock cycles from en to ready and refuses a wake outside 22 to 23 of them, and a ready outside its tone window. Analysis time at tt, with six other runs sharing the machine: wake 549 s, power 159 s, sleep 60 s (`signoff sim signoff/ditan.toml wake power sleep startup compression --corner tt`), against 889 s alone and 288 and 128 s with three others before. The startup deck steps up to 0.5 ns (settling within 0.25 ns of the 0.2 ns figures at tt) and the compression deck up to 50 ps (the same -8.16 dBm).
- **The wake bench understated the output offsets at ready.** Each run used to take its settled levels from its own window 670 ns after ready. With the 1 nF starting at vdd at ss_cold the levels there were still moving: a run that stayed awake read 642.84 mV common mode and 2.45 mV differential at that window, rising about 2.5 mV in 200 ns, against 645.78 and -0.09 mV in the run from 0 V, which moved 0.11 and 0.19 mV in its last 200 ns. So the offsets at ready of that wake read 9.3 and 2.0 mV where they are 12.2 and 4.6 mV (limits 20 and 10). The gain had settled, and the drift check only read the gain. Every wake is now held to the run from 0 V, and the bench prints that window's level drift beside its gain drift.

## Records

### Crossings

Every bench except the wake ran once at every crossing of the ranges that the locked corners do not hold, with the drawn core extracted (`make crossings`, which runs `signoff sim benches/corners/crossings.toml` on all of them; the wake was run by the same command with the bench named alone). NF is the highest over 100 to 860 MHz, S11 over 50 to 860 MHz, the imbalance is nominal at 500 MHz, start-up is the worst case of the startup bench, and power is the whole circuit awake. Every row of the specification holds at every crossing. Power is held to 22 mW at tt only. The 31.1 mW with vdd at 1.98 V and vccd at 1.62 V, ff, 105 C, comes from vdd alone and scales as the stack currents do.

| crossing | gain dB | NF dB | S11 dB | imbalance dB | mu | headroom mV | start-up ns | sleep uA | power mW | ripple dB |
|---|---|---|---|---|---|---|---|---|---|---|
| ss, -40 C, 1.62 V, low R | 15.65 | 3.07 | -10.73 | 0.22 | 1.61 | 50.8 | 83.0 | 0.14 | 13.55 | -159 |
| ss, -40 C, 1.98 V, high R | 17.23 | 2.71 | -9.77 | 0.12 | 1.53 | 225.6 | 197.6 | 0.18 | 15.22 | -171 |
| ss, -40 C, 1.98 V, low R | 17.12 | 2.73 | -11.59 | 0.49 | 1.70 | 212.5 | 171.3 | 0.18 | 21.59 | -163 |
| ff, 105 C, 1.62 V, low R | 15.05 | 4.66 | -8.73 | 0.44 | 1.62 | 71.9 | 82.2 | 1.37 | 21.16 | -159 |
| ff, 105 C, 1.98 V, high R | 16.40 | 4.40 | -8.22 | 0.20 | 1.53 | 110.0 | 65.6 | 1.59 | 22.14 | -165 |
| ss, 105 C, 1.62 V, low R | 15.67 | 4.60 | -9.52 | 0.28 | 1.54 | 82.8 | 87.3 | 0.20 | 20.88 | -150 |
| tt, 27 C, 1.8 V, low R | 16.46 | 3.62 | -10.68 | 0.41 | 1.66 | 153.4 | 70.2 | 0.17 | 21.84 | -163 |
| tt, 27 C, 1.8 V, high R | 16.52 | 3.67 | -8.86 | 0.04 | 1.50 | 170.0 | 73.5 | 0.17 | 15.22 | -165 |
| ff, 105 C, vdd 1.98 V, vccd 1.62 V, low R | 15.98 | 4.34 | -9.24 | 0.29 | 1.69 | 75.7 | 68.3 | 1.48 | 31.05 | -165 |
| ff, 105 C, vdd 1.62 V, vccd 1.98 V, low R | 15.05 | 4.66 | -8.73 | 0.44 | 1.62 | 71.9 | 82.2 | 1.49 | 21.16 | -161 |
| ss, -40 C, vdd 1.62 V, vccd 1.98 V, high R | 15.44 | 3.18 | -8.34 | 0.16 | 1.46 | 97.9 | 84.7 | 0.18 | 9.06 | -167 |
| ss, -40 C, vdd 1.98 V, vccd 1.62 V, high R | 17.23 | 2.71 | -9.77 | 0.12 | 1.53 | 225.6 | 197.6 | 0.14 | 15.22 | -169 |

The wake bench at the same crossings (worst of its four wakes, extracted core):

| crossing | ready ns | gain dB | gain error at ready dB | output common mode at ready mV | differential at ready mV |
|---|---|---|---|---|---|
| ff_hot_1v62_low | 800.8 | 15.39 | 0.08 | 11.5 | 8.9 |
| ff_hot_1v98_high | 800.4 | 16.96 | 0.08 | 24.0 | 54.9 |
| ff_hot_vccd_high | 800.4 | 15.39 | 0.05 | 11.5 | 8.9 |
| ff_hot_vccd_low | 800.8 | 16.26 | 0.03 | 12.9 | 16.5 |
| ss_cold_1v62_low | 801.7 | 16.05 | 0.22 | 10.4 | 9.2 |
| ss_cold_1v98_high | 800.9 | 17.82 | 0.10 | 23.3 | 15.3 |
| ss_cold_1v98_low | 800.9 | 17.46 | 0.05 | 6.9 | 4.7 |
| ss_cold_vccd_high | 800.9 | 16.12 | 0.71 | 33.9 | 61.4 |
| ss_cold_vccd_low | 801.7 | 17.82 | 0.10 | 23.2 | 15.2 |
| ss_hot_1v62_low | 801.5 | 16.12 | 0.11 | 15.4 | 7.8 |
| tt_high | 800.9 | 17.13 | 0.18 | 26.7 | 24.4 |
| tt_low | 800.9 | 16.81 | 0.07 | 10.5 | 7.2 |

The whole circuit wakes within 802 ns with its gain within 0.71 dB at every crossing. The output levels at ready miss their own 20 mV and 10 mV rows at several crossings as at the locked corners, which `signoff/pending` records.

The cases that failed once, on the first circuit or on the way, are rows of `signoff/ditan_crossings.toml`: NF at ff, 105 C, 1.62 V, low resistors (5.31 dB on the first circuit); power at tt with low resistors (22.4 mW); headroom at ss, 1.62 V, low resistors, cold and hot (2 mV and -32 mV on the follower-level source); the whole-circuit gain with vccd above vdd, cold (no settled gain after a 5 ns gap with the first start-up); and the output levels at ready with vdd above vccd, cold (119 mV and 78 mV on the first circuit). On the first circuit the sleep current stayed under 1.4 uA at every crossing and the start-up settled within 46 ns.

#### Skewed process

The redrawn core (commit 4224d8f) ran at sf and fs (in the kit's naming sf is fast nMOS with slow pMOS) at 1.62 V, hot and cold, with both resistor corners: `make crossings CROSSING_CORNERS=...` with the eight skewed corners, in two parts (`signoff sim benches/corners/crossings.toml gain match noise gate_noise balance stability headroom startup` and `... power sleep supply wake`). The imbalance and phase are nominal at 500 MHz; NF with gate R is the gate-noise bench. The twelve crossings above were recorded on the core drawn with 10 um fingers and have not been rerun on the redrawn core, except for the rows of `signoff/ditan_crossings.toml`.

| crossing | gain dB | NF dB | NF with gate R dB | S11 dB | imbalance dB | phase deg | mu | headroom mV | start-up ns | sleep uA | power mW | ripple dB |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| fs, -40 C, 1.62 V, high R | 15.75 | 3.17 | 3.21 | -8.48 | 0.74 | 4.70 | 1.52 | 58.5 | 68.6 | 0.15 | 10.39 | -166 |
| fs, -40 C, 1.62 V, low R | 15.66 | 3.09 | 3.14 | -10.15 | 0.96 | 3.92 | 1.68 | 49.8 | 73.0 | 0.15 | 14.82 | -162 |
| fs, 105 C, 1.62 V, high R | 15.51 | 4.71 | 4.76 | -7.05 | -0.57 | 4.27 | 1.46 | 38.6 | 82.4 | 3.16 | 15.61 | -160 |
| fs, 105 C, 1.62 V, low R | 15.01 | 4.60 | 4.65 | -7.98 | -0.89 | 4.49 | 1.58 | -30.8 | 82.7 | 3.21 | 21.88 | -152 |
| sf, -40 C, 1.62 V, high R | 15.24 | 3.32 | 3.36 | -7.89 | -0.15 | 4.72 | 1.46 | 94.5 | 101.3 | 0.15 | 9.28 | -168 |
| sf, -40 C, 1.62 V, low R | 15.29 | 3.21 | 3.25 | -9.90 | 0.29 | 3.76 | 1.61 | 49.4 | 97.2 | 0.15 | 13.35 | -165 |
| sf, 105 C, 1.62 V, high R | 15.42 | 4.91 | 4.95 | -7.43 | -0.18 | 5.06 | 1.42 | 77.5 | 99.7 | 0.24 | 14.21 | -161 |
| sf, 105 C, 1.62 V, low R | 15.31 | 4.72 | 4.77 | -8.92 | -0.09 | 3.96 | 1.55 | 74.5 | 92.0 | 0.24 | 20.59 | -155 |

| crossing | ready ns | gain dB | gain error at ready dB | common mode at ready mV | differential at ready mV |
|---|---|---|---|---|---|
| fs, -40 C, 1.62 V, high R | 921.2 | 16.27 | 0.24 | 8.8 | 3.7 |
| fs, -40 C, 1.62 V, low R | 921.2 | 15.96 | 0.06 | 3.3 | 3.8 |
| fs, 105 C, 1.62 V, high R | 921.2 | 16.08 | 0.11 | 7.5 | 5.0 |
| fs, 105 C, 1.62 V, low R | 921.2 | 15.38 | 0.05 | 2.8 | 4.2 |
| sf, -40 C, 1.62 V, high R | 921.2 | 15.80 | 0.12 | 10.8 | 3.9 |
| sf, -40 C, 1.62 V, low R | 921.2 | 15.60 | 0.05 | 3.4 | 2.5 |
| sf, 105 C, 1.62 V, high R | 921.0 | 16.06 | 0.10 | 6.8 | 3.0 |
| sf, 105 C, 1.62 V, low R | 921.0 | 15.66 | 0.05 | 2.5 | 2.9 |

Every row of the specification holds at the skewed crossings. The cases within 0.3 dB of a limit became rows of `signoff/ditan_crossings.toml`: NF at sf and fs, 105 C, high resistors (4.91 and 4.71 dB, and 4.95 and 4.76 dB with gate resistance), S11 at fs, 105 C, high resistors (-7.05 dB), and the imbalance over 30 samples at fs, -40 C, both resistor corners, and fs, 105 C, low resistors (worst of 30 samples 1.29, 1.36 and 1.26 dB, `signoff sim benches/corners/crossings.toml balance --samples 30`). The headroom aim of 50 mV is missed at four of them: the CG pMOS keeps -31 mV at fs, 105 C, low resistors (it is at the edge of triode there, and gain, NF, S11 and imbalance still hold), and the CG top source keeps 39 to 50 mV at the others. These stay listed in `signoff/pending`. The phase error reaches 5.06 degrees at sf, 105 C, high resistors.

### Mismatch

`make mismatch` runs 200 fixed-seed samples of the balance bench at tt and ss_cold and at fs, 105 C, 1.62 V, low resistors, on the extracted core, and reads the signed imbalance (out_p over out_n in dB). On the redrawn core (commit 4224d8f) every corner is under 1.5 dB at the mean plus three sigma.

| corner | samples | mean dB | sigma dB | worst dB | abs(mean) + 3 sigma dB |
|---|---|---|---|---|---|
| tt | 200 | 0.423 | 0.175 | 0.896 | 0.948 |
| ss_cold | 200 | 0.257 | 0.353 | 1.221 | 1.316 |
| fs, 105 C, 1.62 V, low R | 200 | -0.926 | 0.138 | -1.317 | 1.339 |

On the core drawn with 10 um fingers the same target read 0.178 and -0.149 dB of mean and 0.188 and 0.375 dB of sigma at tt and ss_cold. The same runs give the phase error: 4.22 to 5.28 degrees at tt, 3.88 to 5.37 degrees at ss_cold (12 of 200 samples over 5 degrees) and 4.13 to 5.03 degrees at the skewed corner.

### Noise breakdown

`make noise-breakdown CORNER=tt` and `CORNER=ss_hot` split F - 1 by device group. The groups are found by instance name, so the target runs on the schematics, where the drawn core has no wire or well loads. The extracted core reads 3.63 dB at tt and 4.76 dB at ss_hot at 860 MHz (noise bench), against 3.46 and 4.49 dB here.

| group | 100 MHz | 500 MHz | 860 MHz |
|---|---|---|---|
| CS nMOS | 0.390 | 0.423 | 0.441 |
| CS pMOS | 0.123 | 0.116 | 0.111 |
| CG devices | 0.036 | 0.043 | 0.097 |
| R_CG | 0.240 | 0.253 | 0.268 |
| R_CS | 0.063 | 0.063 | 0.063 |
| followers | 0.159 | 0.174 | 0.198 |
| tails | 0.023 | 0.022 | 0.025 |
| bias | 0.012 | 0.000 | 0.000 |
| other | 0.071 | 0.016 | 0.015 |
| total | 1.118 | 1.110 | 1.217 |
| NF dB | 3.26 | 3.24 | 3.46 |

| group | 100 MHz | 500 MHz | 860 MHz |
|---|---|---|---|
| CS nMOS | 0.560 | 0.609 | 0.633 |
| CS pMOS | 0.180 | 0.169 | 0.165 |
| CG devices | 0.105 | 0.116 | 0.202 |
| R_CG | 0.309 | 0.326 | 0.350 |
| R_CS | 0.089 | 0.089 | 0.090 |
| followers | 0.234 | 0.261 | 0.315 |
| tails | 0.033 | 0.034 | 0.041 |
| bias | 0.017 | 0.001 | 0.000 |
| other | 0.062 | 0.021 | 0.020 |
| total | 1.589 | 1.625 | 1.815 |
| NF dB | 4.13 | 4.19 | 4.49 |

The first table is tt, the second ss_hot. The CS nMOS is the largest term at every frequency, followed by R_CG and the followers. The CG devices rise at 860 MHz, where the null fails as the CS and CG paths' phases part.

### Device voltages

`make device-voltages` runs the wake bench at ff_hot with every analog node saved and prints the largest voltage across any two terminals of each kit device, over the wakes from X at 0 V and at vdd, the sleep and the 5 ns gap. The thin-oxide MOS devices are held to 1.98 V. Poly resistors and MIMs are listed without a rating. The first circuit reached 2.74 V (the follower gate-drain, gates thrown to -0.76 V at every wake), and 57 MOS devices went over 1.98 V for some nanoseconds.

- The follower gates and vb_sf now rest at vdd asleep, so the wake step takes them down from vdd (the followers now see at most 1.32 V, against 2.74 V).
- The CS gates are held at their rails asleep by small switches in the core, so X charging an empty 1 nF no longer lifts the CS pMOS gate 0.5 V above vdd (the CS pMOS gate-drain peak fell from 2.52 to 2.10 V).
- The top line's sleep pull-up is wider, and the CS pMOS replica drain is held at vdd asleep, so the enable edges through the kick MIMs no longer lift those nodes to 2.4 to 2.5 V.
- The start-up's start_top node, at about 1 fF, swung to -1.1 V at each wake and put 3.1 V across the start switch. A 35 fF MIM now holds it.

With these the largest MOS voltage is 2.37 V (xmn_cgsink drain-source, as the sink line is kicked at wake), and 83 MOS devices still exceed 1.98 V briefly at the enable edges, mostly bias mirrors, the fast-charge switches and the control inverters. After the X pull-down and the start-pulse holds of the output-level repair, the same target reads 2.367 V with 92 devices over 1.98 V (`make device-voltages`, ff_hot). The four repairs above are the recorded attempts. The next candidate, not yet simulated, is a pMOS from the CG sink line's raw node to vdd, on asleep, so that the 2 pF kick MIM cannot lift the xmn_cgsink drain above vdd at the sleep edge. This stays open in `signoff/pending`.

## Gate-noise bench

The bench puts each drawn finger's gate resistance, and the device's gate wiring, in series with every signal-path finger of the extracted core, and the planned fingers' resistance on each follower. With every gate resistance near zero (0.06 ohm left on each follower) it reads 4.794 dB and 15.670 dB at ss_hot, against 4.793 dB and 15.671 dB from the noise and gain benches, so the decks match. On the core as drawn before the finger redraw, with the hand-written record in `tests/cases/ditan_core_current.gates`, it reads 5.79 dB of NF and 15.41 dB of gain at ss_hot (`signoff sim signoff/ditan.toml gate_noise --corner ss_hot`).

- **NF 5.79 dB at ss_hot against the 5 dB limit.** The 10 um fingers contacted at one end give 53.7 ohm on the CS nMOS, 30.5 ohm on the CS pMOS and 53.7 ohm on the CG nMOS from the fingers alone, 5.61 dB with the wiring taken as 1 milliohm. The gate wiring adds 11.5 to 17.3 ohm a device. The largest part is the single via1 cut at each gate joiner (4.5 ohm), followed by one or two via2 cuts onto the gate track and about 10 um of 0.6 um metal2. The fix needs fingers of 2 to 2.5 um contacted at both ends, and gate wiring with several cuts at every via level, because the joiner's one via1 cut alone is over twice the 2 ohm budget of a CS device.

## EM bench

The bench sums the drain currents of the extracted core's fingers at ff_hot (CG stack 1.39 mA, CS nMOS 5.21 mA, CS pMOS 3.05 mA) and holds each drawn path to the tech LEF's 90 C rating times 0.55. On the core as drawn before the redraw, with the hand-written record in `tests/cases/ditan_core_current.em` (19 paths), the worst path carries 6.6 times its rating (`signoff sim signoff/ditan.toml em --corner ff_hot`).

- **Drain landings at 0.15 of their rating.** Each drain reaches its track through one row of three via2 and three via3 cuts, so the CS nMOS puts 1.74 mA through a cut rated 0.264 mA at 105 C. The fix needs at least 20 cuts at each level on the CS nMOS landing and its track vias, 12 on the CS pMOS and 6 on each CG device.
- **Spines, rails and source vias over their ratings.** The 1.5 um metal2 drain spines read 0.44 (CS nMOS) and 0.76 (CS pMOS), the 2.5 um metal1 rails, fed from their left end with 9.64 mA, 0.40, and the 24 via1 cuts from the CS nMOS source to vss 0.74. The fix needs spines of 3.4 um (CS nMOS) and 2.0 um (CS pMOS), 33 via1 cuts on the CS nMOS source, and rails of 6.3 um or pins along them.
