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
               Q4 cascode, 50 Ω       Nx = 1, two a    X current sources,
               in every emitter,      device, drawn    limited feedback
               drawn                  with dummies
                   ▲ VB1                   ▲ VBQ             ▲ NB, GAIN
  IREF ──► bias ───┴─────────────────────────┴─────────────────┘
```

## Results

The table holds every row of the specification and the project's own rows, from `make signoff` on commit 13c3623, which ended SIGNOFF PASS for signoff/micromixer.toml (41 of 41 rows), with all three planted faults caught. The transistor figures simulate rf_stage and quad from their extracted layouts (capacitance only) and bias, lo_buffer and if_tia from their schematics, in every row. signoff labels these rows "met on the schematic", because three of the five cells have no layout. The model figures come from the real-number model with the parameters that the model bench took from block runs at the same corner. Each figure is given at the three corners typ (tt, 2.5 V, 27 C), slow_cold (ss with wcs passives and HBTs, 2.25 V, -20 C) and fast_hot (ff with bcs, 2.75 V, 85 C). Rows taken at several temperatures or supplies give the worst of them at each corner. The mismatch rows give the worst of 8 fixed-seed samples at typ.

| Row | Limit | typ | slow_cold | fast_hot | Source | Status |
|---|---|---|---|---|---|---|
| High-gain conversion gain, RF 4.0 GHz, IF 100 MHz | at least 12 dB | 15.85 | 16.67 | 14.86 | transistors | met |
| High-gain conversion gain, worst of 8 mismatch samples | at least 12 dB | 15.50 |  |  | transistors | met |
| Low-gain conversion gain | 0 to 6 dB | 4.16 | 5.21 | 2.94 | transistors | met |
| High-gain DSB noise figure (estimate, quad held) | at most 12 dB, stretch 10 dB | 10.68 | 10.27 | 11.16 | transistors | met |
| IF gain at 500 MHz less 50 MHz, high gain | within 3 dB | 0.06 | 0.28 | -0.22 | transistors | met |
| IF gain at 500 MHz less 50 MHz, low gain | within 3 dB | 0.72 | 0.96 | 0.49 | transistors | met |
| RF S11, worst from 3.1 to 4.8 GHz | at most -8 dB, stretch -12 dB | -14.08 | -14.47 | -13.52 | transistors | met |
| Low-gain IIP3, two tones 10 MHz apart | at least -5 dBm | 1.25 | 0.55 | 2.07 | model | met |
| Supply power, worse mode | at most 22 mW at typ | 21.69 |  |  | transistors | met |
| Largest npn13G2 Vce at -10 dBm, both modes, -20 and 85 C | at most 1.5 V | 1.29 | 1.33 | 1.25 | transistors | met |
| IF loop phase margin, high gain | at least 50 deg | 72.1 | 68.2 | 77.2 | transistors | met |
| IF loop phase margin, low gain | at least 50 deg | 65.8 | 58.5 | 74.2 | transistors | met |
| Model conversion gain less the transistors', high gain | within 1 dB | -0.12 | -0.13 | -0.11 | model and transistors | met |
| Model conversion gain less the transistors', low gain | within 1 dB | -0.09 | -0.10 | -0.07 | model and transistors | met |
| IF gain at 500 MHz less 50 MHz, high gain (own row) | within 0.5 dB | 0.06 | 0.28 | -0.22 | transistors | met |
| Gain at IF 1.5 GHz (RF 5.4 GHz) less IF 50 MHz, high gain (own row) | at most -5 dB at typ | -7.60 |  |  | transistors | met |
| IF loop gain at 1 MHz, high gain (own row) | at least 5 | 7.59 | 9.39 | 5.84 | transistors | met |
| IF loop gain at 1 MHz, low gain (own row) | at least 5 | 8.18 | 10.10 | 6.38 | transistors | met |
| Common-mode loop phase margin, worse mode (own row) | at least 50 deg | 81.8 | 85.5 | 78.7 | transistors | met |
| Largest npn13G2 Vce at 0 dBm, -20 and 85 C, 2.25 and 2.75 V (own row) | at most 1.5 V | 1.31 | 1.35 | 1.28 | transistors | met |
| Quad's largest Vbc over the whole record from a -10 dBm tone's onset, both GAIN edges, -20 and 85 C (own row) | at most 0.5 V | 0.483 | 0.486 | 0.480 | transistors | met |
| Q1's least Vce over the same record, -20 and 85 C (own row) | at least 0.3 V | 0.622 | 0.342 | 0.898 | transistors | met |
| Recovery to within 1 dB after 20 ns at 0 dBm, high gain (own row) | at most 50 ns | 11.5 | 9.0 | 16.5 | transistors | met |
| Recovery to within 1 dB after 20 ns at 0 dBm, low gain (own row) | at most 50 ns | 34.5 | 26.5 | 40.0 | transistors | met |
| Largest npn13G2 Vce at power-up, VDD ramped in 1 us, IREF ramped to 50 uA in 1 us, 1 us after VDD, 10 pF LO DC blocks, 2.25 and 2.75 V (own row) | at most 1.5 V | 1.33 | 1.48 | 1.34 | transistors | met |
| Supply current within 1 % after IREF steps to 50 uA (own row) | at most 2 us | 0.149 | 0.159 | 0.140 | transistors | met |
| IF common mode within 1 % after IREF steps to 50 uA (own row) | at most 2 us | 0.099 | 0.117 | 0.083 | transistors | met |
| Low-gain IIP3 on transistors, worse of -35 and -30 dBm per tone (own row) | at least -5 dBm | 1.77 | 1.23 | 2.43 | transistors | met |
| Model low-gain IIP3 less the transistors' (own row) | within 1 dB | -0.53 | -0.69 | -0.36 | model and transistors | met |
| Model low-gain IIP3 at typ, the model fault's row (own row) | at least -5 dBm | 1.25 |  |  | model | met |
| Low-gain least step of the IF amplitude, -30 to 0 dBm (own row) | at least -1 dB | -0.72 | -0.87 | -0.56 | transistors | met |
| High-gain least step of the IF amplitude, -30 to 0 dBm (own row) | at least -1 dB | -0.12 | -0.17 | -0.11 | transistors | met |
| Model least step, -30 to 0 dBm, high gain (own row) | at least -1 dB | 0.02 | 0.02 | 0.02 | model | met |
| Model least step, -30 to 0 dBm, low gain (own row) | at least -1 dB | 0.13 | 0.11 | 0.14 | model | met |
| Model compression less the transistors' at -10 dBm, high gain (own row) | within 1 dB | -0.41 | -0.30 | -0.40 | model and transistors | met |
| Model compression less the transistors' at -4 dBm, high gain (own row) | within 1 dB | 0.17 | 0.39 | 0.08 | model and transistors | met |
| Model compression less the transistors' at -10 dBm, low gain (own row) | within 1 dB | -0.15 | -0.18 | -0.14 | model and transistors | met |
| Model compression less the transistors' at -4 dBm, low gain (own row) | within 1 dB | -0.56 | -0.65 | -0.52 | model and transistors | met |
| Differential IF DC offset, worst of 8 mismatch samples (own row) | within 25 mV | -13.81 |  |  | transistors | met |
| LO leakage at IF, worst of 8 mismatch samples (own row) | at most 20 mV | 3.77 |  |  | transistors | met |
| RF S11 in signoff/rf_stage.toml (own row) | at most -8 dB | -14.08 | -14.47 | -13.52 | transistors | open |
| Switching factor k_LO in signoff/quad.toml (own row) | at least 0.9 | 0.975 | 0.980 | 0.965 | transistors | open |

The rated input is -10 dBm available at RFIN, where the quad stays forward-active and Q1 keeps 0.3 V of Vce. The absolute maximum is 0 dBm in either mode, with GAIN toggled, at 2.25 to 2.75 V and -20 to 85 C: devices may saturate there but no npn13G2 sees more than 1.5 V, and the gain comes back within 1 dB in 50 ns. Power is 21.7 mW at typ and 24.3 mW at fast_hot (2.75 V, 85 C), in either mode. The input P1dB is -13.8 dBm in high gain at every corner and -6.6 to -7.2 dBm in low gain (compression benches).

The two block configurations end SIGNOFF OPEN with signoff's DRC clean, LVS matched and the extraction done. Their rows are open in signoff/pending, because signoff fails a row of kind analog while a cell of its bench has no layout, and lo_buffer, if_tia and bias are not drawn yet. Each row's own ROW/schematic item, which simulates the extracted block among its schematic neighbours, holds the same limit and passes. The function fault (the high-gain feedback of if_tia taken to the wrong inputs) fails function_typ, the model fault (if_tia's tail device 32 um wide in place of 320 um) fails the model's low-gain IIP3, and the layout fault (the collectors of the quad's inner units, QC and QD, crossed in layout/quad.tcl) fails LVS of the quad. The mismatch table in doc/mismatch.md and the eight crossings in doc/crossings.md are records outside CI, each naming the commit it ran on. doc/mismatch.md is still of commit e236730: the run of commit 17540ac met every row over 300 samples at typ (IF offset 7.15 mV sigma, -19.7 mV at worst), but 13 of its 100 fast_hot samples stopped in the operating point, so its hot rows are open in signoff/pending.

`.ci/run` on a clean clone of commit fb31099, with an empty HOME, passed in 21 min 45 s on 8 cores: SIGNOFF PASS for signoff/micromixer.toml (41 of 41 rows, spec check 1065 s, fault check 191 s), both block configurations SIGNOFF OPEN on their pending rows, and the package case passed. The circuit and figures are those of commit 13c3623. On an 8-core 2.0 GHz machine, `.ci/run` on commit ea94b1e took 49 min. There the model bench took 29 to 30 minutes at each corner and timed out at fast_hot against signoff's default limit of 30 minutes a run, so the model, model_low_gain and compression benches may now run 60 minutes.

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

`make sim BENCH=noise CORNER=slow_cold` runs any other bench at any corner, and `make sim BENCH=model` runs the model bench, which takes the real-number model's parameters from block runs at the corner, runs the model in Icarus and compares it with the whole mixer on transistors. `make model` runs the model's self-checking testbenches on the committed typical parameters, in Icarus and in Verilator. `make layout` draws rf_stage and quad into build/layout/ (Magic in batch, with the kit's KLayout PCells for the devices). It then checks their wide-metal spaces (the kit's rules M1.e and M1.f, and Mn.e and Mn.f on Metal2 to Metal5) with layout/wide_space.drc and keeps no GDS that fails them, because the kit's KLayout deck, which signoff's DRC runs, misses a space between two lines that are both wide. `make test` draws the layouts, runs the tcltest cases in tests/, the model's testbenches, then `signoff run` on every configuration in signoff/ (micromixer, quad, rf_stage), and last `make params`, which fails when the committed model/micromixer_params.sv differs from the typical parameters that the sign-off's model bench derived by more than 1 % in any parameter or 0.05 dB in a noise figure. `make test` fails on SIGNOFF FAIL. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in signoff/pending, which CI prints.

`make datasheet` copies the model's typical parameters from the last sign-off run into model/micromixer_params.sv, runs the datasheet's benches at typ (datasheet/datasheet.toml) and the model's testbench, and draws the plots in doc/datasheet/. It takes about 3 minutes and needs a `make signoff` before it. doc/datasheet.md is the user guide.

`make mismatch` runs the conversion bench over 300 fixed-seed mismatch samples at typ and 100 at fast_hot (mismatch/mismatch.toml, outside CI) and rewrites doc/mismatch.md with the mean, sigma, each limit's distance from the mean in sigma and the worst sample of the high-gain conversion gain, the IF offset and the LO leakage.

`make crossings` runs the shortest bench of each block at the eight crossings of crossings/crossings.toml and rewrites doc/crossings.md. It takes about 5 minutes on 8 cores, and CI never runs it.

## Project layout

| Folder | Contents |
|---|---|
| design/ | xschem leaf cells and symbols, mixer.spice, the hand-written top level with the wire loads between the cells, and mixer.sym, the top level's symbol |
| model/ | the real-number SystemVerilog model, its self-checking testbenches (the whole model, the low-gain two tones alone, and the noise seed) and the typical parameter package (generated by the model bench) |
| layout/ | Magic Tcl scripts of rf_stage and quad, pcells.py, which writes the kit's PCells to a device GDS, and wide_space.drc, the wide-metal spacing check |
| benches/ | ngspice decks: conversion, noise, s11, headroom and overload (-10 and 0 dBm), recovery, powerup (IREF late) and powerup_step (IREF stepped), two_tone, compression_hg, compression_lg, switching, and benches/model/, the block decks of the model bench |
| scripts/ | Tcl: the loop bench (Tian's method on the real netlist), the model bench and its fits (model.tcl, rffit.tcl), the package comparison (params.tcl), the settling after the IREF step (settle.tcl), the crossings and mismatch tables and the datasheet's plots |
| tests/ | tcltest cases, tests/cases/ (own inputs), tests/faults/ (planted faults), tests/signoff/ (the package case, run after the sign-off) |
| signoff/ | the configurations (micromixer, quad, rf_stage), the copied limits file and the pending list |
| crossings/ | the crossings configuration, outside signoff/ so that CI never runs it |
| datasheet/ | the datasheet's benches and their configuration, also outside signoff/ |
| doc/ | the datasheet and its plots, the design review table, design failure notes and the crossings table |
