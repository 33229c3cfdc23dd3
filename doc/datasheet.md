# DITAN datasheet

DITAN is a hard macro for a cable and terrestrial TV tuner on SKY130. It takes a single-ended 50 ohm input from 50 to 860 MHz and gives a differential output of 16.4 to 17.0 dB of voltage gain, with a noise figure of 3.2 to 3.7 dB at the typical corner (extracted core without gate resistance, 3.8 dB at most with the drawn gate resistance counted, from the sign-off run named under Electrical characteristics). It needs no inductor. The input is matched by a complementary common-gate stack (an nMOS common-gate device over a pMOS one, sharing one current), and a complementary common-source pair senses the same node with the opposite sign, so the common-gate noise cancels at the differential output while the two sides form the balun. A constant-gm bias with its own start-up sets every current, source followers drive the mixer, and a small synthesised sequencer on its own supply wakes the macro in about 921 ns.

```
            1 nF (off-chip)
  50 ohm ---||---+---------------------------------+
                 | rf_in (X)                       |
        +--------+---------+             +---------+--------+
        | CG stack         |             | CS pair          |
        | nMOS over pMOS   |             | nMOS and pMOS    |
        | R_CG loads       |             | R_CS loads       |
        +--d_cgn----d_cgp--+             +--d_csn----d_csp--+
              \      /                         \      /
           summing MIMs                     summing MIMs
                 |                                 |
          follower -> out_p                 follower -> out_n     (1 pF mixer load each)

  bias and start-up -> vb_*        sequencer (clk, vccd) -> control buffers (vdd) -> bias_en, start, fast
```

## Ports

| port | direction | description |
|---|---|---|
| vdd | supply | analog supply, 1.62 to 1.98 V |
| vccd | supply | sequencer supply, 1.62 to 1.98 V, independent of vdd |
| vss | ground | common ground of both supplies |
| rf_in | input | RF input, AC-coupled off-chip. Asleep it rises toward vdd, and the start pulse pulls it back down at wake. |
| out_p | output | output on the common-gate side, drives 1 pF |
| out_n | output | output on the common-source side, drives 1 pF |
| clk | input | 25 MHz clock on vccd |
| rst_n | input | asynchronous reset, low forces sleep. Hold rst_n or en low while vccd comes up, because the flops have no power-on clear. |
| en | input | asynchronous wake request, high to wake |
| ready | output | high once the gain is within 1 dB of its final value |

The outputs are DC-coupled from the followers and sit at about 0.65 V at tt. rst_n and en may change at any time and need no synchronisation.

## Operating conditions

| parameter | range |
|---|---|
| vdd, vccd | 1.62 to 1.98 V, in any combination |
| junction temperature | -40 to 105 C |
| process and resistor corners | tt, ss and ff with low and high resistors and MIMs |
| source | 50 ohm through 1 nF, with 0.5 pF of pad and ESD at rf_in |
| load | 1 pF on each output |
| clock | 25 MHz, asleep too |

The locked corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high R and C), ss_hot (ss, 1.62 V, 105 C, high R and C) and ff_hot (ff, 1.98 V, 105 C, low R and C).

## Electrical characteristics

Every figure below is a simulation in ngspice of the kit's transistor models. The core (`ditan_core`) is drawn, so every bench simulates its C-only extraction from the layout, while the buffers, bias, start-up and control blocks run from their schematics with estimated wire loads. The sequencer runs as its synthesised gate netlist mapped to the kit cells' transistor netlists. "Model" marks the real-number model, and the sequencer rows come from Icarus and from the routed sequencer. ngspice has no periodic noise analysis, so the noise figure is from `.noise` of the awake circuit with its control nets held at their levels.

| parameter | tt | worst corner | limit |
|---|---|---|---|
| gain, 50 to 860 MHz | 16.36 dB (lowest in band) | 14.91 dB (ss_cold) | >= 12 dB |
| noise figure, 100 to 860 MHz, gate resistance not counted | 3.72 dB (highest in band) | 4.93 dB (ss_hot) | <= 5 dB |
| noise figure, 100 to 860 MHz, drawn gate resistance counted | 3.77 dB | 4.98 dB (ss_hot) | <= 5 dB (own row) |
| S11, 50 to 860 MHz | -9.30 dB | -7.39 dB (ss_hot), -7.05 dB (fs, 105 C, 1.62 V, high resistors) | <= -7 dB |
| amplitude imbalance at 500 MHz, 30 samples | 0.75 dB | 1.38 dB (ff_hot) | <= 1.5 dB |
| phase error of out_p - out_n at 500 MHz, 30 samples | 5.28 deg | 5.72 deg (ss_hot) | <= 5 deg (own row, not met) |
| active power | 17.92 mW | 21.95 mW (tt, low resistors) | <= 22 mW at tt |
| sleep current, clock running | 0.17 uA | 1.59 uA (ff_hot) | <= 5 uA |
| input 1 dB compression at 500 MHz | -8.16 dBm | | >= -12 dBm (stretch) |
| wake time, en to ready | 920.8 ns | 921.6 ns (ss_cold) | <= 1000 ns |
| gain at ready against settled (en with a clock edge) | 0.05 dB | 0.24 dB (ss_cold) | <= 1 dB |

The summary is taken from the tables that follow, which come from the sign-off run of commit 56ab0a6 (.ci/run on a clean clone, 2026-12-24). The power at tt with low resistors and the skewed S11 are crossing rows.

The kit's MOS models carry no gate resistance and the sign-off extraction is C-only, so the noise_figure row leaves the gate resistance out. The gate_noise bench puts the resistance of every drawn finger and its gate wiring in series with its gate (the followers from their planned fingers, 2 ohm each): 1.85 ohm on the CS nMOS, 1.72 ohm on the CS pMOS, 2.97 and 2.63 ohm on the CG devices. Neither figure counts the resistance of the source, supply and input wiring. Magic's RC extraction of the core adds 0.34 to 0.45 dB at ss_hot, depending on which supply pin it takes as the reference, so with every resistance counted the noise figure at ss_hot is 5.27 to 5.38 dB (design notes, Noise with every effect counted).

Every landing, strap, track and rail of the core's current paths holds the kit's 90 C current rating times 0.55 for 105 C at ff_hot, with 1.31 times the current at the closest element (current_density row). The phase trim on the CS nMOS drain (0.15 pF) leaves the phase error over its own 5 degree row at three corners, because a larger trim raises the noise figure with gate resistance to its limit.

### Every row at every corner

<!-- BEGIN TABLE main: generated by scripts/datasheet_table.py; do not edit by hand -->
Figures from the sign-off run of commit 56ab0a6 (.ci/run on a clean clone, 2026-12-24).

| row | limit | unit | tt | ss_cold | ss_hot | ff_hot | status | source |
|---|---|---|---|---|---|---|---|---|
| gain | >= 12 | dB | 16.36 | 14.91 | 15.36 | 15.84 | met | extracted ditan_core + schematics |
| noise_figure | <= 5 | dB | 3.72 | 3.42 | 4.93 | 4.3 | met | extracted ditan_core + schematics |
| input_match | <= -7 | dB | -9.3 | -7.79 | -7.39 | -8.48 | met | extracted ditan_core + schematics |
| imbalance | <= 1.5 | dB | 0.746 (30 samples) | 0.886 (30 samples) | 0.625 (30 samples) | 1.38 (30 samples) | met | extracted ditan_core + schematics |
| active_power | <= 22 | mW | 17.92 |  |  |  | met | extracted ditan_core + schematics |
| sleep_current | <= 5 | uA | 0.174 | 0.147 | 0.203 | 1.59 | met | extracted ditan_core + schematics |
| compression | >= -12 (stretch) | dBm | -8.16 |  |  |  | met | extracted ditan_core + schematics |
| startup_time | <= 500 | ns | 70.97 | 84.68 | 91.54 | 68.29 | met | extracted ditan_core + schematics |
| startup_current | >= 10 | uA | 49.08 | 32.18 | 47.12 | 76.33 | met | extracted ditan_core + schematics |
| stability | >= 1 |  | 1.56 | 1.46 | 1.42 | 1.68 | met | extracted ditan_core + schematics |
| function_typical | >= 12 | dB | 16.76 |  |  |  | met | extracted ditan_core + schematics |
| function | >= 12 | dB | 16.76 | 15.52 | 16.05 | 16.05 | met | extracted ditan_core + schematics |
| wake_time | <= 1000 | ns | 920.8 | 921.6 | 921.4 | 920.5 | met | extracted ditan_core + schematics |
| wake_gain | <= 1 | dB | 0.05 | 0.24 | 0.111 | 0.004 | met | extracted ditan_core + schematics |
| model_gain | <= 0.5 | dB | 0.0284 | 0.0248 | 0.0324 | 0.0386 | met | model against the transistors |
| sequencer_bench | <= 0 |  | 0 |  |  |  | met | RTL in Icarus |
| sequencer_reset | <= 0 |  | 0 |  |  |  | met | RTL and gate netlist in Icarus |
| sequencer_setup | >= 0 | ns | 3.14 |  |  |  | met | routed sequencer (OpenROAD) |
| sequencer_hold | >= 0 | ns | 0.209 |  |  |  | met | routed sequencer (OpenROAD) |
| sequencer_violations | <= 0 |  | 0 |  |  |  | met | routed sequencer (OpenROAD) |
| sleep_gain | <= -20 | dB | -34.92 |  |  |  | met | extracted ditan_core + schematics |
| headroom | >= 50 (stretch) | mV | 153.2 | 93.81 | 92.91 | 71.09 | met | extracted ditan_core + schematics |
| ready_common_mode | <= 20 | mV | 5.26 | 9.27 | 7.82 | 3.31 | met | extracted ditan_core + schematics |
| ready_differential | <= 10 | mV | 4.19 | 1.95 | 3.2 | 3.17 | met | extracted ditan_core + schematics |
| supply_ripple | <= -50 | dB | -165.9 | -164.4 | -157.8 | -165.8 | met | extracted ditan_core + schematics |
| phase_error | <= 5 | deg | 5.28 (30 samples) | 5.37 (30 samples) | 5.72 (30 samples) | 2.86 (30 samples) | unmet | extracted ditan_core + schematics |
| noise_figure_gate_resistance | <= 5 | dB | 3.77 | 3.46 | 4.98 | 4.36 | met | extracted ditan_core + schematics |
| gate_resistance_budget | <= 1 |  | 0.999 | 0.999 | 0.999 | 0.999 | met | extracted ditan_core + schematics |
| current_density | >= 1 |  |  |  |  | 1.31 | met | extracted ditan_core + schematics |
<!-- END TABLE main -->

### Crossings of the ranges

The locked corners do not hold every combination of supply, temperature, process skew and resistor corner. Every bench ran once at each crossing (`make crossings`), and the cases that once failed there or came within 0.3 dB of a limit stay as rows of their own configuration. In the kit's naming sf is fast nMOS with slow pMOS.

<!-- BEGIN TABLE crossings: generated by scripts/datasheet_table.py; do not edit by hand -->
Figures from the sign-off run of commit 56ab0a6 (.ci/run on a clean clone, 2026-12-24).

| row | limit | unit | ss_cold_1v62_low | ss_hot_1v62_low | ff_hot_1v62_low | tt_low | ss_cold_vccd_high | ss_cold_vccd_low | sf_hot_1v62_high | fs_hot_1v62_high | fs_hot_1v62_low | fs_cold_1v62_high | fs_cold_1v62_low | status | source |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| noise_figure_fast_hot_low_supply | <= 5 | dB |  |  | 4.6 |  |  |  |  |  |  |  |  | met | extracted ditan_core + schematics |
| active_power_low_resistors | <= 22 | mW |  |  |  | 21.95 |  |  |  |  |  |  |  | met | extracted ditan_core + schematics |
| headroom_low_supply_low_resistors | >= 50 | mV | 61.49 | 75.04 |  |  |  |  |  |  |  |  |  | met | extracted ditan_core + schematics |
| function_supplies_apart | >= 12 | dB |  |  |  |  | 15.52 |  |  |  |  |  |  | met | extracted ditan_core + schematics |
| ready_common_mode_supplies_apart | <= 20 | mV |  |  |  |  |  | 4.46 |  |  |  |  |  | met | extracted ditan_core + schematics |
| ready_differential_supplies_apart | <= 10 | mV |  |  |  |  |  | 5.97 |  |  |  |  |  | met | extracted ditan_core + schematics |
| noise_figure_gate_resistance_fast_hot_low_supply | <= 5 | dB |  |  | 4.65 |  |  |  |  |  |  |  |  | met | extracted ditan_core + schematics |
| noise_figure_gate_resistance_skewed | <= 5 | dB |  |  |  |  |  |  | 4.95 | 4.76 |  |  |  | met | extracted ditan_core + schematics |
| noise_figure_skewed | <= 5 | dB |  |  |  |  |  |  | 4.91 | 4.71 |  |  |  | met | extracted ditan_core + schematics |
| input_match_skewed | <= -7 | dB |  |  |  |  |  |  |  | -7.05 |  |  |  | met | extracted ditan_core + schematics |
| imbalance_skewed | <= 1.5 | dB |  |  |  |  |  |  |  |  | 1.26 (30 samples) | 1.29 (30 samples) | 1.36 (30 samples) | met | extracted ditan_core + schematics |
<!-- END TABLE crossings -->

The whole crossing record is in the design notes (Records, Crossings). The twelve supply and resistor crossings were recorded on the core drawn with 10 um fingers and only the rows above have been run there since. The eight skewed crossings ran every bench on the redrawn core, where every row of the specification holds, the CG pMOS is at the edge of triode at fs, 105 C, 1.62 V, low resistors (-31 mV of Vds - Vdsat), and the sleep current is 3.2 uA at fs, 105 C.

### Mismatch

`make mismatch` ran 200 fixed-seed samples of the balance bench on the redrawn core. The imbalance at 500 MHz was 0.42 dB mean with 0.18 dB sigma at tt, 0.26 dB with 0.35 dB at ss_cold and -0.93 dB with 0.14 dB at fs, 105 C, 1.62 V, low resistors, so the mean plus three sigma was 0.95, 1.32 and 1.34 dB against the 1.5 dB limit.

## Curves

![Gain and noise figure against frequency](gain_noise.png)

![S11 against frequency](match.png)

Each curve is drawn by `scripts/plots.py` from the runs of the sign-off named under it. The worst corner is the one that sets the row.

## Wake and sleep

The sequencer counts the 25 MHz clock. bias_en follows en at once, so the reference starts while en is synchronised. start and fast rise one cycle after the second synchroniser stage, start falls after 11 counted cycles and fast after 19, and ready rises after 20. en or rst_n low drops every output at once and clears every flop, so any wake, after a gap of any length, starts from zero. A clock edge that just misses the synchroniser adds one cycle.

| event | time after en rises |
|---|---|
| bias_en | at once, through two buffers |
| start and fast rise | 2 to 3 clock cycles (the third gated edge) |
| start falls | 13 to 14 cycles |
| fast falls | 21 to 22 cycles |
| ready | 22 to 23 cycles (about 921 ns in the wake bench at every corner) |

![Wake waveform](wake.png)

While fast is high, the coupling and summing capacitors charge through switches across their gate resistors. While start is high, the common-source gates are held at local copies of their bias levels, and a pull-down in parallel with the CG pMOS brings X down when the 1 nF starts near vdd. Both let go about 320 ns before fast falls, so X and the common-source gates have settled when the follower gates are released. The wake bench wakes the whole circuit with the 1 nF starting at 0 V and at vdd, sleeps for 400 ns and wakes again, and wakes again after a 5 ns gap in en just after ready; every wake is held to the settled gain and output levels of the wake from 0 V. In these wakes, where en rises with a clock edge, the gain at ready is within 0.24 dB of its settled value, and the output DC levels are within 12.2 mV (common mode, ss_cold) and 4.6 mV (differential, ss_cold) of theirs (`signoff sim signoff/ditan.toml wake --corner ss_cold` on the benches of commit 122116e, extracted core; the row table below is from the run of 56ab0a6, whose bench took each run's own, not yet settled, levels and read 9.27 and 1.95 mV), so a DC-coupled mixer sees no step after ready. An en just ahead of a clock edge brings ready one cycle sooner, with more of the settling left.

Asleep, by en low or by rst_n low, every bias line is parked, the common-source load branches are opened by series switches, and the clock gate of the sequencer is shut, so the clock runs into one gating cell only. The sleep current of both supplies is 1.59 uA at ff_hot, the worst locked corner (3.2 uA at fs, 105 C, 1.62 V). This is the settled current, reached once the 1 nF has recharged toward vdd.

## Layout

![Drawn core](ditan_core.png)

The core (the two common-gate devices, the common-source pair, their res_high_po loads, the coupling MIMs and the fast-charge switches) is drawn by a Magic script on the kit's device generators. Every signal-path device has fingers of 2 or 2.5 um contacted at both ends, the CS coupling capacitors are stacked MIM pairs with the CS gate on the middle plate, and the supply rails are strapped in metal3 with pins along them. It measures 202.5 x 227.9 um, 46,142 um2 (the area figure of `signoff run signoff/ditan_core.toml` in the same sign-off run), and passes both DRC decks and LVS there. The followers, bias, start-up, control buffers and the sequencer are not drawn yet.

The drawn core alone, asleep, puts this capacitance on rf_in (`signoff/ditan_core.toml`):

<!-- BEGIN TABLE core: generated by scripts/datasheet_table.py; do not edit by hand -->
<!-- END TABLE core -->

## Real-number model

`model/ditan_model.sv` is a real-number SystemVerilog model of the whole macro for chip-level simulation, with the same pins as ditan except the supplies. It runs in Icarus (`iverilog -g2012`) and in simulators that take `var real` ports.

| port | type | description |
|---|---|---|
| rf_in | input real | voltage at the pin (X), V |
| out_p, out_n | output real | output voltages, V |
| clk, rst_n, en | input logic | as on the macro |
| ready | output logic | as on the macro |

Asleep the outputs read 0 V. bias_en follows en and rst_n at once, and ready rises on the gated clock edge that the sequencer's count gives. Awake the outputs sit at the followers' DC level and carry the signal through the model's transfer: each side's two drain gains weighed by the follower's summing inputs, one zero or pole and a delay for the core, the follower's pole, and the high-pass corners of the coupling and summing capacitors. In time these run as first-order sections at a 10 ps step. The functions `gain_db(f)`, `nf_db(f)` and `s11_db(f)` give the small-signal figures from the pin, with the 50 ohm source, the 1 nF and the pad counted.

The model reads its parameters at time zero from the file named by `+ditan_model_params=PATH`. Each corner's file is written by `signoff sim signoff/ditan.toml model --corner CORNER` into the run's folder (`ditan_model.params`). Its parameters come from runs of single blocks at that corner: the bias alone for the bias-line levels and admittances, the buffer alone for its gains, pole, input admittance and noise, the core alone (extracted) loaded by the buffers for its four drain transfers, its input admittance and its noise, and the sequencer's RTL for the cycle count. None is fitted to the whole-circuit figure that the model is compared with.

The model bench holds the model's gain at 500 MHz to the whole ditan_analog on transistors at the same corner (row model_gain, 0.5 dB), and writes the model's noise figure, S11 and ready time beside the transistors' in `model.log`:

| figure | tt model | tt transistors | ss_cold model | ss_cold transistors | ss_hot model | ss_hot transistors | ff_hot model | ff_hot transistors |
|---|---|---|---|---|---|---|---|---|
| gain at 500 MHz, dB | 16.733 | 16.761 | 15.511 | 15.535 | 16.027 | 16.060 | 16.008 | 16.046 |
| NF at 100 MHz, dB | 3.24 | 3.28 | 2.90 | 2.94 | 4.17 | 4.23 | 3.88 | 3.90 |
| NF at 500 MHz, dB | 3.31 | 3.35 | 2.99 | 3.04 | 4.34 | 4.41 | 3.88 | 3.92 |
| NF at 860 MHz, dB | 3.64 | 3.72 | 3.33 | 3.42 | 4.80 | 4.93 | 4.20 | 4.30 |
| S11, worst over 50 to 860 MHz, dB | -9.53 | -9.30 | -8.14 | -7.79 | -7.75 | -7.39 | -8.30 | -8.48 |
| S11 at 500 MHz, dB | -13.11 | -12.90 | -10.37 | -10.29 | -10.00 | -9.88 | -11.97 | -11.78 |
| ready after en, ns | 890.0 | 890.8 | 890.0 | 891.6 | 890.0 | 891.4 | 890.0 | 890.5 |

The figures are from the `model.log` of each corner in the sign-off run of commit 56ab0a6 (.ci/run on a clean clone, 2026-12-24). The model and the transistors' NF here leave the gate resistance out. The transistors' ready time is the synthesised sequencer alone in ngspice, with en rising while the clock is low.

The model's noise figure reads 0.02 to 0.13 dB low, most at 860 MHz. Its S11 is within 0.2 dB at 500 MHz but up to 0.4 dB better than the transistors at the band edges at the slow corners, because the input conductance and capacitance are taken at 500 MHz and held over the band, and the core's block run does not carry the X pull-down of ditan_wake (about 90 fF on X). The model has no compression, no supply dependence and no noise in time, and its wake is a step at ready: the gain during the wake and the output levels settling after ready are not modelled.

## Sequencer

The sequencer is synthesised to sky130_fd_sc_hd (10 flip-flops, one sky130_fd_sc_hd__dlclkp_1 clock gate and about 20 logic cells) and runs on vccd. Its outputs drive ditan_analog through a buf_4 each and are re-buffered on vdd there. Its self-checking testbench (`tb/`, Icarus) checks every output on every cycle against a reference model of the sequence, over resets, short and long en gaps, en dropped at every count and a stopped clock, and its reset test finds no unknown output on the RTL or the gate netlist. The stock OpenROAD flow on the sky130hd platform places and routes it with the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) libraries and a 5% derate:

| figure | value | limit |
|---|---|---|
| setup slack, worst of slow and fast | 3.144 ns | >= 0 |
| hold slack, worst of slow and fast | 0.209 ns | >= 0 |
| routing and antenna violations | 0 | 0 |
| self-checking bench failures | 0 | 0 |
| unknown outputs after reset, RTL and gate netlist | 0 | 0 |

The figures are from the sign-off run of commit 56ab0a6 (.ci/run on a clean clone, 2026-12-24). The worst setup path runs from rst_n to the bias_en port, where 5 ns of the 10 ns bound on the asynchronous inputs is left for the control buffers in ditan_analog. The worst hold path is between the two synchroniser stages at the fast corner. The flow's layout is not part of the macro yet.

## Open items

Every row of the specification is met at every locked corner and at the crossings that are rows. Four items stay open in `signoff/pending`:

- The phase error over the mismatch samples is 5.72 degrees at ss_hot, 5.37 at ss_cold and 5.28 at tt, against the own 5 degree row. A larger trim meets it but puts the noise figure with gate resistance at its limit.
- With every wiring resistance counted (Magic's RC extraction), the noise figure at ss_hot is 5.27 to 5.38 dB. The source paths of the CS devices and the input spine need a further layout pass.
- At fs, 105 C, 1.62 V, low resistors the CG pMOS keeps -31 mV of Vds - Vdsat, and the CG top source 39 to 50 mV at three other skewed crossings, against the 50 mV aim. The rows hold there.
- At the enable edges, bias lines kicked through the wake MIMs and the fast-charge switches see up to 2.37 V across two terminals for a few nanoseconds at ff_hot (92 devices over 1.98 V in `make device-voltages`), against the 1.98 V that the 1.8 V devices take. The design notes record the repairs so far.
