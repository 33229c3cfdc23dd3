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

Every block but the core is simulated from its schematic, with estimated wire loads. The core (`ditan_core`) is drawn, and every bench simulates its C-only extraction in place of its schematic. The figures below come from `signoff run signoff/ditan.toml` and `signoff sim signoff/ditan.toml wake` on 2026-12-23 at commits 0d5c50f (every row but the wake rows) and 2948920 (the wake rows, after two bias filter resistors changed; small-signal figures were rerun at tt and ss_hot and did not move), with the worst corner and the typical value. The clean-clone CI run named under CI time repeats them. There is no model yet.

| Row | Limit | Worst (corner) | tt | Source | Status |
|---|---|---|---|---|---|
| Gain, rf_in to out_p - out_n, 50 to 860 MHz | >= 12 dB | 15.44 dB (ss_cold) | 16.53 dB | extracted core | met |
| Noise figure, 100 to 860 MHz, source at 290 K | <= 5 dB | 4.76 dB (ss_hot) | 3.63 dB | extracted core | met |
| S11, 50 to 860 MHz | <= -7 dB | -7.76 dB (ss_hot) | -9.75 dB | extracted core | met |
| Output imbalance at 500 MHz, 30 mismatch samples | <= 1.5 dB | 1.01 dB (ss_cold) | | extracted core | met |
| Active power | <= 22 mW | | 17.83 mW | extracted core | met |
| Sleep current, both supplies, clock running, by en and by rst_n | <= 5 uA | 1.60 uA (ff_hot) | | extracted core | met |
| Input 1 dB compression at 500 MHz (stretch) | >= -12 dBm | | -8.18 dBm | extracted core | met |
| Bias start-up settling, gaps of 2, 5 and 40 ns included | <= 500 ns | 91.5 ns (ss_hot) | 71.0 ns | schematic (bias alone) | met |
| Reference current after start-up | >= 10 uA | 32.2 uA (ss_cold) | 49.1 uA | schematic (bias alone) | met |
| Stability factor mu, 10 MHz to 6 GHz | >= 1 | 1.42 (ss_hot) | 1.57 | extracted core | met |
| Whole circuit on transistors, gain at 500 MHz after wake | >= 12 dB | 16.12 dB (ss_cold) | 16.99 dB | extracted core | met |
| en rising to ready rising | <= 1000 ns | 801.7 ns (ss_cold) | 800.9 ns | extracted core | met |
| Gain at ready against its settled value | <= 1 dB | 0.71 dB (ss_cold) | | extracted core | met |
| Gain with bias_en held low (own row) | <= -20 dB | | -35.2 dB | extracted core | met |
| vccd to output transfer, 25 to 100 MHz (own row) | <= -50 dB | -158.4 dB (ss_hot) | | extracted core | met |
| Output common mode at ready against settled (own row) | <= 20 mV | 34.2 mV (ss_hot) | 12.9 mV | extracted core | missed, pending |
| Differential output at ready against settled (own row) | <= 10 mV | 61.3 mV (ss_cold) | | extracted core | missed, pending |
| Smallest Vds - Vdsat (own stretch row) | >= 50 mV | 75.7 mV (ff_hot) | 162.9 mV | extracted core | met |
| Core input capacitance asleep (`signoff/ditan_core.toml`) | <= 2 pF | 1.45 pF (ss_cold) | | extracted core | met |
| Core area (`signoff/ditan_core.toml`) | goal 60,000 um2 | 37,680 um2 | | drawn core | met |

`signoff/ditan_crossings.toml` holds the crossings where a case once failed: NF at ff, 105 C, 1.62 V, low resistors (4.66 dB); power at tt with low resistors (21.84 mW); headroom at ss, 1.62 V, low resistors, cold and hot (50.8 and 82.8 mV); and the whole circuit with vdd and vccd apart when cold. The crossing table, the 200-sample mismatch record, the noise breakdowns and the device-voltage record are in `doc/design_notes.md`. The core passes DRC in both decks and LVS in `signoff run signoff/ditan_core.toml`.

The real-number model, the sequencer's testbench, reset test and flow, the datasheet and the model and logic faults are not built yet. `signoff/pending` lists each of them and each missed row with its best figure, and `make check` prints that list after the sign-off runs.

## Sign-off

The project needs the `signoff` command, which is installed on the machine and tested on its own. It runs the benches at the locked corners (tt; ss at 1.62 V and -40 C; ss at 1.62 V and 105 C; ff at 1.98 V and 105 C), with 30 fixed-seed mismatch samples for the imbalance row, and holds every figure to the limits in `signoff/ditan.limits.toml`, an unchanged copy of the locked file. `signoff/ditan_core.toml` checks the drawn core alone (DRC in KLayout and Magic, LVS, extraction, its input capacitance and area), and `signoff/ditan_crossings.toml` holds the crossings where a case once failed, at their own corners. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

| Command | What it does |
|---|---|
| `make` | synthesises the sequencer, maps it to the kit's cell subcircuits in `build/`, and runs the wake bench at tt |
| `make layout` | draws the core with Magic into `build/layout/ditan_core.gds` |
| `make test` | tests of the measures, the post-processing and the netlist mapper (pytest, with ngspice for the known-answer decks) |
| `make check` | the layout and the tests, then `signoff run` on every configuration in `signoff/`, the CPU time of each bench, and `signoff/pending` |
| `signoff sim signoff/ditan.toml BENCH --corner tt` | one bench at one corner, while designing |

The test command is `make check`. `.ci/run` installs the Python packages in `requirements.txt`, runs `make check`, and fails on SIGNOFF FAIL or ERROR. Besides `signoff` it uses ngspice, Yosys (with read_slang), Magic, netgen, KLayout, Python 3 with NumPy, and the SKY130 PDK under `$PDK_ROOT`.

## CI time

`.ci/run` on a clean clone of commit 008163b, with an empty HOME and the shared lock beside it, passed on 8 cores in 660 s of wall time and 38.6 CPU-minutes of user time (synthesis, layout and tests included): 100 tests passed, SIGNOFF OPEN for `ditan` and `ditan_crossings`, SIGNOFF PASS for `ditan_core`. The ngspice analysis CPU time of the main benches, summed over their runs, from the same run:

| Configuration | Bench | Runs | CPU s |
|---|---|---|---|
| ditan | wake | 4 | 1105.0 |
| ditan | startup | 4 | 165.6 |
| ditan | compression | 1 | 55.6 |
| ditan | power | 1 | 53.7 |
| ditan | sleep | 4 | 45.7 |
| ditan | all 159 runs | 159 | 1431.3 |
| ditan_crossings | wake | 2 | 570.9 |
| ditan_crossings | power | 1 | 60.1 |
| ditan_crossings | all | 6 | 631.2 |
| ditan_core | core_input | 4 | 0.1 |

The analysis time leaves out ngspice's netlist parsing, about 1 to 2 s a run. Later commits change only documents, the post-processing helper shared by the wake and compression measures (a refactor covered by its tests) and the tool list of `.ci/run`.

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
| `layout/` | the Magic script that draws `ditan_core` on the kit's generators (`make layout`, GDS in `build/layout/`, never committed) and the KLayout script that renders `doc/ditan_core.png` (`make layout-png`) |
| `rtl/ditan_sequencer.sv` | the wake-up sequencer |
| `scripts/` | the sequencer's synthesis script, the netlist mapper, the bench CPU-time report, the noise breakdown, the mismatch summary and the device-voltage report |
| `benches/` | ngspice decks, one a row; the circuit around the DUT in `benches/include/`, the analyses and measures in `benches/measure/`, Python post-processing in `benches/post/`, and in `benches/corners/` the configurations that `make crossings` and `make device-voltages` run outside CI |
| `signoff/` | the configurations (`ditan.toml` for the whole design, `ditan_core.toml` for the drawn core, `ditan_crossings.toml` for the crossings that once failed), the locked limits and the pending list |
| `tests/` | unit tests of the scripts, known-answer decks in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | the review table, the design notes with the crossing, mismatch, noise and device-voltage records, and the picture of the drawn core |

Targets outside CI: `make crossings`, `make mismatch`, `make noise-breakdown CORNER=ss_hot` and `make device-voltages`.
