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

Every figure below is from one run of `.ci/run` (which runs `make check` and so `signoff run signoff/ditan.toml`) on a clean clone of commit 8fe4e3f on 2026-12-23, with an empty HOME and the shared lock beside it, on the schematic with estimated wire loads. No block is drawn yet, so no figure comes from an extracted layout, and there is no model yet. The worst corner is given, with the typical value beside it.

| Row | Limit | Worst (corner) | tt | Status |
|---|---|---|---|---|
| Gain, rf_in to out_p - out_n, 50 to 860 MHz | >= 12 dB | 13.95 dB (ss_cold) | 15.29 dB | met |
| Noise figure, 100 to 860 MHz, source at 290 K | <= 5 dB | 5.33 dB (ss_hot) | 4.22 dB | missed at ss_hot, pending |
| S11, 50 to 860 MHz | <= -7 dB | -9.27 dB (ss_cold) | -11.61 dB | met |
| Output imbalance at 500 MHz, 30 mismatch samples | <= 1.5 dB | 1.43 dB (ss_cold) | 0.44 dB | met |
| Active power | <= 22 mW | | 18.41 mW | met |
| Sleep current, both supplies, clock running | <= 5 uA | 0.59 uA (ff_hot) | 0.17 uA | met |
| Input 1 dB compression at 500 MHz (stretch) | >= -12 dBm | | -4.65 dBm | met |
| Bias start-up settling | <= 500 ns | 45.9 ns (ss_cold) | 21.7 ns | met |
| Reference current after start-up | >= 10 uA | 35.1 uA (ss_cold) | 57.0 uA | met |
| Stability factor mu, 10 MHz to 6 GHz | >= 1 | 1.41 (ss_hot) | 1.57 | met |
| Whole circuit on transistors, gain at 500 MHz after wake | >= 12 dB | 14.25 dB (ss_cold) | 15.53 dB | met |
| en rising to ready rising | <= 1000 ns | 801.7 ns (ss_cold) | 800.9 ns | met |
| Gain at ready against its settled value | <= 1 dB | 0.40 dB (ss_cold) | 0.07 dB | met |
| Gain with bias_en held low (own row) | <= -20 dB | | -40.6 dB | met |
| Smallest Vds - Vdsat (own stretch row) | >= 50 mV | 39.4 mV (ss_hot) | 93.9 mV | missed, stretch |

The model, the sequencer's testbench, reset test and flow, the core layout and the planted faults are not built yet, so their rows are not measured. `signoff/pending` lists each of them and each missed row with its best figure, and `make check` prints that list after the sign-off run.

## Sign-off

The project needs the `signoff` command, which is installed on the machine and tested on its own. It runs the benches at the locked corners (tt; ss at 1.62 V and -40 C; ss at 1.62 V and 105 C; ff at 1.98 V and 105 C), with 30 fixed-seed mismatch samples for the imbalance row, and holds every figure to the limits in `signoff/ditan.limits.toml`, an unchanged copy of the locked file. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

| Command | What it does |
|---|---|
| `make` | synthesises the sequencer, maps it to the kit's cell subcircuits in `build/`, and runs the wake bench at tt |
| `make test` | tests of the measures, the post-processing and the netlist mapper (pytest, with ngspice for the known-answer decks) |
| `make check` | the tests, then `signoff run` on every configuration in `signoff/`, the CPU time of each bench, and `signoff/pending` |
| `signoff sim signoff/ditan.toml BENCH --corner tt` | one bench at one corner, while designing |

The test command is `make check`. `.ci/run` installs the Python packages in `requirements.txt`, runs `make check`, and fails on SIGNOFF FAIL or ERROR. Besides `signoff` it uses ngspice, Yosys (with read_slang), Python 3 with NumPy, and the SKY130 PDK under `$PDK_ROOT`.

## CI time

That `.ci/run` took 290 s of wall time on 8 cores, and 21.2 CPU-minutes in all (user time of every process, synthesis and tests included). The ngspice analysis CPU time of each bench, summed over its runs, from the same run:

| Bench | Runs | CPU s | At one corner |
|---|---|---|---|
| wake | 4 | 949.4 | about 240 s |
| sleep | 4 | 94.4 | about 24 s |
| power | 1 | 72.3 | 72 s (tt only) |
| startup | 4 | 44.7 | about 11 s |
| compression | 1 | 19.7 | 20 s (tt only) |
| balance | 120 | 1.5 | under 1 s |
| gain, match, noise, stability, headroom, gain_asleep | 21 | 0.4 | under 1 s |
| all | 155 | 1182.6 | |

The aim is 30 minutes of wall time on 8 cores for CI and 4 CPU-minutes for the wake deck at one corner. The analysis time leaves out ngspice's netlist parsing, about 1 to 2 s a run. A clean-clone run of the same benches earlier the same day gave 1051 s in all, so these figures move with the load of the machine.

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
| `ip/` | one SPICE subcircuit a block: `ditan_core`, `ditan_buffer`, `ditan_bias`, `ditan_startup`, and the two levels `ditan_analog` and `ditan` |
| `rtl/ditan_sequencer.sv` | the wake-up sequencer |
| `scripts/` | the sequencer's synthesis script, the netlist mapper and the bench CPU-time report |
| `benches/` | ngspice decks, one a row; the circuit around the DUT in `benches/include/`, the analyses and measures in `benches/measure/`, and Python post-processing in `benches/post/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | unit tests of the scripts, and known-answer decks in `tests/cases/` that run each measure of `benches/measure/` on a circuit with a known figure |
| `doc/` | the plan review table and the design notes |
