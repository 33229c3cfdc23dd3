# DITAN

DITAN is a hard macro for a cable and terrestrial TV tuner on SKY130. It is an inductorless balun LNA that takes a single-ended 50 ohm input from 50 to 860 MHz to a differential output, with its own bias, output buffers, power-down and a wake-up sequencer. The supply is 1.62 to 1.98 V on the 1.8 V devices, over -40 to 105 C.

The amplifier uses complementary noise cancelling. An nMOS common-gate (CG) device is stacked on a pMOS CG device, so one current gives both transconductances and sets the input match. A complementary common-source (CS) pair senses the same input node and gives the opposite sign. When the two paths have equal gain, the channel noise of the CG devices cancels at out_p - out_n. A constant-gm beta-multiplier bias keeps that balance over process, voltage and temperature. The topology follows Yuan, Lin, Fu and Huang, "A 0.18 um CMOS inductorless complementary-noise-canceling-LNA for TV tuner applications", Journal of Semiconductors 31(12), 2010, Section 3.

```
             1 nF    0.5 pF pad/ESD (bench)
 50 ohm --||----+------------------------------+
                |                              |
            rf_in = X                          |
        +-------+--------+              +------+------+
        | CG stack       |              | CS pair     |
        | nMOS over pMOS |              | nMOS, pMOS  |
        | R_CG loads     |              | R_CS loads  |
        +--d_cgn---d_cgp-+              +-d_csn-d_csp-+
             \      /                       \     /
           C sum  C sum                   C sum  C sum
              \   /                          \   /
           buffer (SF) -> out_p          buffer (SF) -> out_n   (1 pF each)
   bias + start-up -> vb_*          sequencer (25 MHz) -> bias_en, start, fast, ready
```

## Results

Every block but the core is simulated from its schematic, with estimated wire loads. The core (`ditan_core`) is drawn, with every signal-path device in fingers of 2 or 2.5 um contacted at both ends, and every bench simulates its C-only extraction in place of its schematic. The sequencer runs as its synthesised netlist on the kit cells' transistors in the whole-circuit benches, and as RTL and gate netlist in Icarus in its own benches. The figures below come from the sign-off run of `.ci/run` on a clean clone of commit 56ab0a6 (2026-12-24), with the worst corner and the typical value. `doc/datasheet.md` has every row at every corner, generated from the same run.

The noise figure rows say whether the gate resistance is counted. The kit's MOS models carry none and the sign-off extraction is C-only, so the `noise_figure` row leaves it out, and the `gate_noise` bench puts the drawn fingers' and gate wiring's resistance back (the followers from their planned fingers, 2 ohm). Neither counts the resistance of the source, supply and input wiring, which Magic's RC extraction puts at a further 0.3 to 0.4 dB at ss_hot (design notes, Noise with every effect counted).

| Row | Limit | Worst (corner) | tt | Source | Status |
|---|---|---|---|---|---|
| Gain, rf_in to out_p - out_n, 50 to 860 MHz | >= 12 dB | 14.91 dB (ss_cold) | 16.36 dB | extracted core | met |
| Noise figure, 100 to 860 MHz, source at 290 K, gate resistance not counted | <= 5 dB | 4.93 dB (ss_hot) | 3.72 dB | extracted core | met |
| Noise figure with the drawn gate resistance (own row) | <= 5 dB | 4.98 dB (ss_hot) | 3.77 dB | extracted core and finger record | met |
| Gate resistance against its budget, worst device (own row) | <= 1 | 0.999 (the followers' planned 2 ohm) | | finger record | met |
| S11, 50 to 860 MHz | <= -7 dB | -7.39 dB (ss_hot) | -9.30 dB | extracted core | met |
| Output imbalance at 500 MHz, 30 mismatch samples | <= 1.5 dB | 1.38 dB (ff_hot) | 0.75 dB | extracted core | met |
| Phase error of out_p - out_n at 500 MHz, 30 samples (own row) | <= 5 deg | 5.72 deg (ss_hot) | 5.28 deg | extracted core | pending |
| Current density, worst ratio of rating at 105 C to current, ff_hot (own row) | >= 1 | 1.31 | | extracted core and drawn GDS | met |
| Active power | <= 22 mW | 21.95 mW (tt, low resistors, crossing row) | 17.92 mW | extracted core | met |
| Sleep current, both supplies, clock running, by en and by rst_n | <= 5 uA | 1.59 uA (ff_hot) | 0.17 uA | extracted core | met |
| Input 1 dB compression at 500 MHz (stretch) | >= -12 dBm | | -8.16 dBm | extracted core | met |
| Bias start-up settling, gaps of 2, 5 and 40 ns included | <= 500 ns | 91.5 ns (ss_hot) | 71.0 ns | schematic (bias alone) | met |
| Reference current after start-up | >= 10 uA | 32.2 uA (ss_cold) | 49.1 uA | schematic (bias alone) | met |
| Stability factor mu, 10 MHz to 6 GHz | >= 1 | 1.42 (ss_hot) | 1.56 | extracted core | met |
| Whole circuit on transistors, gain at 500 MHz after wake | >= 12 dB | 15.52 dB (ss_cold) | 16.76 dB | extracted core | met |
| en rising to ready rising | <= 1000 ns | 921.6 ns (ss_cold) | 920.8 ns | extracted core | met |
| Gain at ready against its settled value (en with a clock edge) | <= 1 dB | 0.24 dB (ss_cold) | 0.05 dB | extracted core | met |
| Model gain at 500 MHz against the transistors | <= 0.5 dB | 0.039 dB (ff_hot) | 0.028 dB | model and extracted core | met |
| Sequencer self-checking bench failures | 0 | | 0 | RTL in Icarus | met |
| Sequencer unknown outputs after reset | 0 | | 0 | RTL and gate netlist in Icarus | met |
| Sequencer setup slack, slow and fast, 5% derate | >= 0 ns | 3.144 ns | | routed sequencer (OpenROAD) | met |
| Sequencer hold slack, slow and fast, 5% derate | >= 0 ns | 0.209 ns | | routed sequencer (OpenROAD) | met |
| Sequencer routing and antenna violations | 0 | 0 | | routed sequencer (OpenROAD) | met |
| Gain with bias_en held low (own row) | <= -20 dB | | -34.9 dB | extracted core | met |
| vccd to output transfer, 25 to 100 MHz (own row) | <= -50 dB | -157.8 dB (ss_hot) | -165.9 dB | extracted core | met |
| Output common mode at ready against settled (own row) | <= 20 mV | 9.27 mV (ss_cold); 12.17 mV with the 122116e bench | 5.27 mV | extracted core | met |
| Differential output at ready against settled (own row) | <= 10 mV | 4.19 mV (tt); 4.64 mV (ss_cold) with the 122116e bench | 4.19 mV | extracted core | met |
| Smallest Vds - Vdsat (own stretch row) | >= 50 mV | 71.1 mV (ff_hot) | 153.2 mV | extracted core | met |
| Core input capacitance asleep (`signoff/ditan_core.toml`) | <= 2 pF | 1.45 pF (ss_cold) | 1.35 pF | extracted core | met |
| Core area (`signoff/ditan_core.toml`) | goal 60,000 um2 | 46,142 um2 | | drawn core | met |

`signoff/ditan_crossings.toml` holds the crossings where a case once failed or came within 0.3 dB of a limit: NF at ff, 105 C, 1.62 V, low resistors (4.60 dB, 4.65 dB with gate resistance); power at tt with low resistors (21.95 mW); headroom at ss, 1.62 V, low resistors, cold and hot (61.5 and 75.0 mV); the whole circuit with vdd and vccd apart when cold (gain 15.52 dB, output levels at ready 4.5 and 6.0 mV); and at the skewed process corners at 1.62 V (sf is fast nMOS with slow pMOS), NF at sf and fs, 105 C, high resistors (4.91 and 4.71 dB, 4.95 and 4.76 dB with gate resistance), S11 at fs, 105 C, high resistors (-7.05 dB) and the imbalance over 30 samples at fs, -40 C, both resistor corners, and fs, 105 C, low resistors (1.36 dB worst). `ditan` ends in SIGNOFF OPEN, with only the phase row failing and listed, and `ditan_core` and `ditan_crossings` in SIGNOFF PASS. The five planted faults (core circuit, buffer circuit that moves a model figure, core layout well, CS nMOS fingers contacted at one end, sequencer logic) are caught. The crossing tables, the phase study, the RC cross-check, the current-path table, the mismatch record and the noise and device-voltage records are in `doc/design_notes.md`.

`signoff/pending` holds four open items, and `make check` prints that list after the sign-off runs:

- the phase row (5.72 degrees at ss_hot over the samples, three recorded attempts), because every trim that meets it puts the noise figure with gate resistance at its limit;
- the noise figure with every wiring resistance counted (5.27 to 5.38 dB at ss_hot with Magic's RC extraction);
- the headroom at the skewed crossings (the CG pMOS at -31 mV at fs, 105 C, 1.62 V, low resistors, where the rows still hold);
- the device voltages at the enable edges (2.37 V against 1.98 V for a few ns at ff_hot, from `make device-voltages` with the wake deck before commit 122116e).

## Sign-off

The project needs the `signoff` command, which is installed on the machine and tested on its own. It runs the benches at the locked corners (tt; ss at 1.62 V and -40 C; ss at 1.62 V and 105 C; ff at 1.98 V and 105 C), with 30 fixed-seed mismatch samples for the imbalance row, and holds every figure to the limits in `signoff/ditan.limits.toml`, an unchanged copy of the locked file. `signoff/ditan_core.toml` checks the drawn core alone (DRC in KLayout and Magic, LVS, extraction, its input capacitance and area), and `signoff/ditan_crossings.toml` holds the crossings where a case once failed, at their own corners. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

| Command | What it does |
|---|---|
| `make` | synthesises the sequencer, maps it to the kit's cell subcircuits in `build/`, and runs the wake bench at tt |
| `make layout` | draws the core with Magic into `build/layout/ditan_core.gds`, with the finger record `ditan_core.gates` and the current-path record `ditan_core.em` beside it |
| `make gate-noise`, `make em` | the noise figure with the drawn gate resistance at ss_hot, and the current density of the drawn paths at ff_hot |
| `make test` | tests of the measures, the post-processing, the netlist mapper, the model bench, the flow figures and the datasheet scripts (pytest, with ngspice and Icarus) |
| `make sequencer-bench`, `make sequencer-reset`, `make sequencer-flow` | the sequencer's self-checking bench, its reset test, and the OpenROAD flow on sky130hd |
| `make model` | the model bench at tt: block runs, the model in Icarus, and the transistors beside it |
| `make datasheet PLOTS=doc` | the datasheet's row tables and curves, renewed from the last sign-off run under `build/signoff` |
| `make check` | the layout and the tests, then `signoff run` on every configuration in `signoff/`, the CPU time of each bench, `signoff/pending`, and the datasheet curves into `build/plots` |
| `signoff sim signoff/ditan.toml BENCH --corner tt` | one bench at one corner, while designing |

The test command is `make check`. `.ci/run` installs the Python packages in `requirements.txt`, runs `make check`, and fails on SIGNOFF FAIL or ERROR. Besides `signoff` it uses ngspice, Yosys (with read_slang), Icarus Verilog, OpenROAD with the stock flow under `$FLOW_HOME`, GNU time (installed by `.ci/run` when missing), Magic, netgen, KLayout, Python 3 with NumPy and matplotlib, and the SKY130 PDK under `$PDK_ROOT`.

## CI time

`.ci/run` on a clean clone of commit 122116e, with an empty HOME and the shared lock beside it, passed on 8 cores in 1744 s of wall time and 113.5 CPU-minutes (6654 s user and 155 s system, GNU time around `.ci/run`). `ditan` ended in SIGNOFF OPEN with the phase row as its only open item, and `ditan_core` and `ditan_crossings` in SIGNOFF PASS. The benches' own CPU time was 4234 s in `ditan` (wake 2632 s over four corners) and 1620 s in `ditan_crossings` (wake 1362 s at two crossings); `make check` prints each bench's CPU time. The figures in the tables above and in the datasheet still come from the run of 56ab0a6; the wake, sleep, power, start-up and compression figures of the 122116e run differ from them (design notes, Bench cost and step control), and the tables were not regenerated from it. The old wake bench understated the output offsets at ready at ss_cold; the 122116e bench reads 12.17 mV common mode and 4.64 mV differential there (`signoff sim signoff/ditan.toml wake --corner ss_cold` on the 122116e benches, extracted core), as the two rows above say.

## Ports

| Port | Dir | Notes |
|---|---|---|
| vdd | supply | analog, 1.62 to 1.98 V |
| vccd | supply | sequencer, same range |
| vss | ground | one ground for both |
| rf_in | in | the input node X, AC-coupled off-chip |
| out_p, out_n | out | CG and CS side, each for 1 pF of mixer input |
| clk | in | 25 MHz |
| rst_n | in | asynchronous, forces sleep |
| en | in | asynchronous wake request |
| ready | out | gain within 1 dB of its final value |

## Files

| Path | Contents |
|---|---|
| `ip/` | one SPICE subcircuit a block: `ditan_core`, `ditan_buffer`, `ditan_bias`, `ditan_startup`, `ditan_control` (control nets re-buffered on vdd), `ditan_wake` (X pull-down during the start pulse), and the two levels `ditan_analog` and `ditan` |
| `layout/` | the Magic script that draws `ditan_core` on the kit's generators (`make layout`, GDS in `build/layout/`, never committed), the painting, via and device procedures that it sources (`paint.tcl`), and the KLayout script that renders `doc/ditan_core.png` (`make layout-png`) |
| `rtl/ditan_sequencer.sv` | the wake-up sequencer |
| `tb/` | the sequencer's self-checking testbench, its reset test and the script that runs them in Icarus |
| `flow/` | the sequencer's configuration, constraints and script for the stock OpenROAD flow |
| `model/` | the real-number model `ditan_model.sv` and its testbenches |
| `scripts/` | the sequencer's synthesis script, the netlist mapper, the model bench, the gate-noise and current-density benches with their shared finger finder and the command benches' common reading (`bench_common.py`), the flow figures, the bench CPU-time report, the datasheet plots and tables, the noise breakdown, the mismatch summary and the device-voltage report |
| `benches/` | ngspice decks, one a row; the circuit around the DUT in `benches/include/`, the analyses and measures in `benches/measure/`, Python post-processing in `benches/post/`, the followers' planned fingers in `benches/gate_noise/`, and in `benches/corners/` the configurations that `make crossings`, `make mismatch`, `make rc-check` and `make device-voltages` run outside CI |
| `signoff/` | the configurations (`ditan.toml` for the whole design, `ditan_core.toml` for the drawn core, `ditan_crossings.toml` for the crossings that once failed), the locked limits and the pending list |
| `tests/` | unit tests of the scripts, known-answer decks in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | the datasheet with its curves (made by `scripts/plots.py` and `scripts/datasheet_table.py` from a named sign-off run), the review table, the design notes with the crossing, mismatch, noise and device-voltage records, and the picture of the drawn core |

Targets outside CI: `make crossings` (`CROSSING_CORNERS=...` narrows it), `make mismatch`, `make rc-check`, `make noise-breakdown CORNER=ss_hot` and `make device-voltages`.
