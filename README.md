# SG13G2 UWB micromixer

A double-balanced downconversion mixer for a 3.1 to 4.8 GHz ultra-wideband receiver on IHP SG13G2. A class-AB micromixer turns the single-ended 50 ohm RF input into a differential current with no balun. An npn13G2 Gilbert quad, driven by an emitter-follower LO buffer, commutates that current. A Cherry-Hooper transimpedance stage turns the IF current into a voltage that stays flat beyond 500 MHz, and the GAIN pin switches its feedback between a high-gain and a low-gain mode. A mirror network derives every bias from one 50 uA reference current.

```
            VDD ──────────────┬───────────────┬────────────────┐
                              │               │                │
  LOP,LON ──► lo_buffer ──────┤ QBP,QBN       │                │
  (100 Ω, DC at VLO)  EF, AC-coupled          │                │
                              ▼               │                │
  RFIN ─┤├─► rf_stage ──TAILP,TAILN──► quad ──XP,XN──► if_tia ──► IFP,IFN
  (pad 80 fF)  Q1 CB, Q2/Q3 mirror,   8 × npn13G2      Cherry-Hooper TIA,    (1 kΩ ∥ 0.5 pF)
               Q4 cascode, 50 Ω       Nx = 2, two a    X current sources,
               in every emitter,      device, drawn    limited feedback
               drawn                  with dummies
                   ▲ VB1                   ▲ VBQ             ▲ NB, GAIN
  IREF ──► bias ───┴─────────────────────────┴─────────────────┘
```

## Results

The table holds every row of the specification and the project's own rows, from `.ci/run` (which runs `make test`) on a clean clone of commit e236730, which ended SIGNOFF PASS for signoff/micromixer.toml, with all three planted faults caught. The transistor figures simulate rf_stage and quad from their extracted layouts (capacitance only) and bias, lo_buffer and if_tia from their schematics, in every row. signoff labels these rows "met on the schematic", because three of the five cells have no layout. The model figures come from the real-number model with the parameters that the model bench took from block runs at the same corner. Each figure is given at the three corners typ (tt, 2.5 V, 27 C), slow_cold (ss with wcs passives and HBTs, 2.25 V, -20 C) and fast_hot (ff with bcs, 2.75 V, 85 C). Rows taken at several temperatures or supplies give the worst of them at each corner. The mismatch rows give the worst of 8 fixed-seed samples at typ.

| Row | Limit | typ | slow_cold | fast_hot | Source | Status |
|---|---|---|---|---|---|---|
| High-gain conversion gain, RF 4.0 GHz, IF 100 MHz | at least 12 dB | 15.75 | 16.58 | 14.63 | transistors | met |
| High-gain conversion gain, worst of 8 mismatch samples | at least 12 dB | 15.31 |  |  | transistors | met |
| Low-gain conversion gain | 0 to 6 dB | 3.23 | 4.25 | 2.07 | transistors | met |
| High-gain DSB noise figure (estimate, quad held) | at most 12 dB, stretch 10 dB | 10.32 | 9.89 | 10.83 | transistors | met, stretch missed at typ and fast_hot |
| IF gain at 500 MHz less 50 MHz, high gain | within 3 dB | -0.56 | -0.46 | -0.73 | transistors | met |
| IF gain at 500 MHz less 50 MHz, low gain | within 3 dB | 0.19 | 0.35 | 0.03 | transistors | met |
| RF S11, worst from 3.1 to 4.8 GHz | at most -8 dB, stretch -12 dB | -14.08 | -14.47 | -13.52 | transistors | met |
| Low-gain IIP3, two tones 10 MHz apart | at least -5 dBm | 1.10 | 0.48 | 1.99 | model | met |
| Supply power, worse mode | at most 22 mW at typ | 21.58 |  |  | transistors | met |
| Largest npn13G2 Vce at -10 dBm, both modes, -20 and 85 C | at most 1.5 V | 1.29 | 1.33 | 1.25 | transistors | met |
| IF loop phase margin, high gain | at least 50 deg | 96.3 | 95.4 | 98.4 | transistors | met |
| IF loop phase margin, low gain | at least 50 deg | 97.9 | 94.0 | 102.3 | transistors | met |
| Model conversion gain less the transistors', high gain | within 1 dB | -0.12 | -0.13 | -0.11 | model and transistors | met |
| Model conversion gain less the transistors', low gain | within 1 dB | -0.09 | -0.10 | -0.07 | model and transistors | met |
| IF loop gain at 1 MHz, high gain (own row) | at least 5 | 6.96 | 8.64 | 5.30 | transistors | met |
| IF loop gain at 1 MHz, low gain (own row) | at least 5 | 7.74 | 9.49 | 6.05 | transistors | met |
| Common-mode loop phase margin, worse mode (own row) | at least 50 deg | 61.9 | 62.8 | 62.1 | transistors | met |
| Largest npn13G2 Vce at 0 dBm, -20 and 85 C, 2.25 and 2.75 V (own row) | at most 1.5 V | 1.31 | 1.35 | 1.28 | transistors | met |
| Quad's largest Vbc at -10 dBm, both modes, -20 and 85 C (own row) | at most 0.5 V | 0.46 | 0.48 | 0.44 | transistors | met |
| Q1's least Vce at -10 dBm, -20 and 85 C (own row) | at least 0.3 V | 0.62 | 0.34 | 0.90 | transistors | met |
| Recovery to within 1 dB after 20 ns at 0 dBm, high gain (own row) | at most 50 ns | 19.5 | 15.0 | 24.5 | transistors | met |
| Recovery to within 1 dB after 20 ns at 0 dBm, low gain (own row) | at most 50 ns | 31.5 | 24.5 | 41.5 | transistors | met |
| Largest npn13G2 Vce at power-up, 2.25 and 2.75 V (own row) | at most 1.5 V | 1.35 | 1.48 | 1.34 | transistors | met |
| Supply current within 1 % after IREF reaches 50 uA (own row) | at most 2 us | 0.031 | 0.031 | 0.031 | transistors | met |
| IF common mode within 1 % after IREF reaches 50 uA (own row) | at most 2 us | 0 | 0 | 0 | transistors | met |
| Low-gain IIP3 on transistors, worse of -35 and -30 dBm per tone (own row) | at least -5 dBm | 1.19 | 0.58 | 2.04 | transistors | met |
| Model low-gain IIP3 less the transistors' (own row) | within 1 dB | -0.09 | -0.11 | -0.06 | model and transistors | met |
| Low-gain least step of the IF amplitude, -30 to 0 dBm (own row) | at least -1 dB | -0.51 | -0.64 | -0.36 | transistors | met |
| High-gain least step of the IF amplitude, -30 to 0 dBm (own row) | at least -1 dB | -0.06 | -0.07 | -0.02 | transistors | met |
| Model least step, -30 to 0 dBm, high gain (own row) | at least -1 dB | 0.02 | 0.02 | 0.03 | model | met |
| Model least step, -30 to 0 dBm, low gain (own row) | at least -1 dB | 0.14 | 0.13 | 0.16 | model | met |
| Model compression less the transistors' at -10 dBm, high gain (own row) | within 1 dB | -0.34 | -0.37 | -0.17 | model and transistors | met |
| Model compression less the transistors' at -4 dBm, high gain (own row) | within 1 dB | 0.08 | 0.07 | 0.19 | model and transistors | met |
| Model compression less the transistors' at -10 dBm, low gain (own row) | within 1 dB | -0.08 | -0.05 | -0.10 | model and transistors | met |
| Model compression less the transistors' at -4 dBm, low gain (own row) | within 1 dB | -0.49 | -0.58 | -0.44 | model and transistors | met |
| Differential IF DC offset, worst of 8 mismatch samples (own row) | within 25 mV | 18.95 |  |  | transistors | met |
| LO leakage at IF, worst of 8 mismatch samples (own row) | at most 20 mV | 8.70 |  |  | transistors | met |
| RF S11 in signoff/rf_stage.toml (own row) | at most -8 dB | -14.08 | -14.47 | -13.52 | transistors | open |
| Switching factor k_LO in signoff/quad.toml (own row) | at least 0.9 | 0.976 | 0.981 | 0.966 | transistors | open |

The rated input is -10 dBm available at RFIN, where the quad stays forward-active and Q1 keeps 0.3 V of Vce. The absolute maximum is 0 dBm in either mode, with GAIN toggled, at 2.25 to 2.75 V and -20 to 85 C: devices may saturate there but no npn13G2 sees more than 1.5 V, and the gain comes back within 1 dB in 50 ns. Power is 21.6 mW at typ and 24.2 mW at fast_hot (2.75 V, 85 C), in either mode. The input P1dB is -13.6 dBm in high gain at every corner and -6.8 to -7.9 dBm in low gain (compression benches).

The two block configurations end SIGNOFF OPEN with DRC clean, LVS matched and the extraction done. Their rows are open in signoff/pending, because signoff fails a row of kind analog while a cell of its bench has no layout, and lo_buffer, if_tia and bias are not drawn yet. Each row's own ROW/schematic item, which simulates the extracted block among its schematic neighbours, holds the same limit and passes. The function fault (the high-gain feedback of if_tia taken to the wrong inputs) fails function_typ, the model fault (if_tia's tail device 32 um wide in place of 320 um) fails the model's low-gain IIP3, and the layout fault (the collectors of the quad's inner units, QC and QD, crossed in layout/quad.tcl) fails LVS of the quad. The 300-sample mismatch run in doc/mismatch.md and the eight crossings in doc/crossings.md are records outside CI, each naming the commit it ran on. The crossings were not rerun on the present IF stage, so they describe the earlier circuit of their commit.

`.ci/run` on a clean clone of commit cfa17e1, which judges the model fault on the own row model_typ and runs the 0 dBm level as the bench overload, also ended SIGNOFF PASS for signoff/micromixer.toml (39 of 39 rows, both faults caught) and took 28 min 13 s on 8 cores, over the 25 minute target. Its spec check took 1165 s and its fault check 492 s, almost all of it the model bench under the model fault, which runs at most three ngspice processes at once.

doc/datasheet.md is the user guide, with the model's parameters at each corner and its valid range.

## Ports

| Port | Direction | Level | Description |
|---|---|---|---|
| VDD, VSS | supply | 2.5 V (2.25 to 2.75 V) | single supply, substrate on VSS |
| RFIN | input | no DC, on-chip 4 pF block | single-ended RF, 50 ohm, 3.1 to 4.8 GHz |
| LOP, LON | input | biased inside at VDD - 0.15 V | differential LO at 0 dBm, 100 ohm termination on chip, driven through DC blocks |
| IFP, IFN | output | common mode about VDD - 1.05 V | differential IF into 1 kohm in parallel with 0.5 pF |
| IREF | input | about 1.05 V | 50 uA reference current sourced into the pin |
| GAIN | input | VDD-domain CMOS | 1 selects high gain, 0 selects low gain |

IFP rises when the quad draws more current from XP. Power is 21.6 mW at typ and 24.2 mW at fast_hot in either mode.

## Using it

You need the IHP SG13G2 kit under `$PDK_ROOT` (default /opt/pdk), ngspice, xschem, Magic, Netgen, KLayout with its Python module (`$PYTHON_EXE`, default python3), Icarus Verilog, Verilator, Tcl 8.6 with tcltest, GNU make and patch, and the `signoff` command, which the project needs for its sign-off. `.ci/run` installs the Debian packages that are missing, and the klayout module from PyPI where no Python has it. `make datasheet` also needs gnuplot, which it installs from Debian's gnuplot-nox package where it is missing.

Run the main job, the conversion bench at the typical corner, which prints the conversion gain of both modes, the IF flatness, the gain at IF 1.0 and 1.5 GHz and the power. It draws the layouts that the configuration simulates first:

    make sim

Run the project's tests and the whole sign-off:

    make test

`make sim BENCH=noise CORNER=slow_cold` runs any other bench at any corner, and `make sim BENCH=model` runs the model bench, which takes the real-number model's parameters from block runs at the corner, runs the model in Icarus and compares it with the whole mixer on transistors. `make model` runs the model's self-checking testbenches on the committed typical parameters, in Icarus and in Verilator. `make layout` draws rf_stage and quad into build/layout/ (Magic in batch, with the kit's KLayout PCells for the devices). `make test` draws the layouts, runs the tcltest cases in tests/, the model's testbenches, then `signoff run` on every configuration in signoff/ (micromixer, quad, rf_stage), and last `make params`, which fails when the committed model/micromixer_params.sv differs from the typical parameters that the sign-off's model bench derived by more than 1 % in any parameter or 0.05 dB in a noise figure. `make test` fails on SIGNOFF FAIL. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in signoff/pending, which CI prints.

`make datasheet` copies the model's typical parameters from the last sign-off run into model/micromixer_params.sv, runs the datasheet's benches at typ (datasheet/datasheet.toml) and the model's testbench, and draws the plots in doc/datasheet/. It takes about 3 minutes and needs a `make signoff` before it. doc/datasheet.md is the user guide.

`make mismatch` runs the conversion bench over 300 fixed-seed mismatch samples at typ and 100 at fast_hot (mismatch/mismatch.toml, outside CI) and rewrites doc/mismatch.md with the mean, sigma, each limit's distance from the mean in sigma and the worst sample of the high-gain conversion gain, the IF offset and the LO leakage.

`make crossings` runs the shortest bench of each block at the eight crossings of crossings/crossings.toml and rewrites doc/crossings.md. It takes about 5 minutes on 8 cores, and CI never runs it.

## Project layout

| Folder | Contents |
|---|---|
| design/ | xschem leaf cells and symbols, mixer.spice, the hand-written top level with the wire loads between the cells, and mixer.sym, the top level's symbol |
| model/ | the real-number SystemVerilog model, its self-checking testbenches (the whole model, the low-gain two tones alone, and the noise seed) and the typical parameter package (generated by the model bench) |
| layout/ | Magic Tcl scripts of rf_stage and quad, and pcells.py, which writes the kit's PCells to a device GDS |
| benches/ | ngspice decks: conversion, noise, s11, headroom and overload (-10 and 0 dBm), recovery, powerup (IREF late) and powerup_step (IREF stepped), two_tone, compression_hg, compression_lg, switching, and benches/model/, the block decks of the model bench |
| scripts/ | Tcl: the loop bench (Tian's method on the real netlist), the model bench and its fits (model.tcl, rffit.tcl), the package comparison (params.tcl), the settling after the IREF step (settle.tcl), the crossings and mismatch tables and the datasheet's plots |
| tests/ | tcltest cases, tests/cases/ (own inputs), tests/faults/ (planted faults), tests/signoff/ (the package case, run after the sign-off) |
| signoff/ | the configurations (micromixer, quad, rf_stage), the copied limits file and the pending list |
| crossings/ | the crossings configuration, outside signoff/ so that CI never runs it |
| datasheet/ | the datasheet's benches and their configuration, also outside signoff/ |
| doc/ | the datasheet and its plots, the design review table, design failure notes and the crossings table |
