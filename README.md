# SG13G2 UWB micromixer

A double-balanced downconversion mixer for a 3.1 to 4.8 GHz ultra-wideband receiver on IHP SG13G2. A class-AB micromixer turns the single-ended 50 ohm RF input into a differential current with no balun. An npn13G2 Gilbert quad, driven by an emitter-follower LO buffer, commutates that current. A Cherry-Hooper transimpedance stage turns the IF current into a voltage that stays flat beyond 500 MHz, and the GAIN pin switches its feedback between a high-gain and a low-gain mode. A mirror network derives every bias from one 50 uA reference current.

```
            VDD ──────────────┬───────────────┬────────────────┐
                              │               │                │
  LOP,LON ──► lo_buffer ──────┤ QBP,QBN       │                │
  (100 Ω, DC at VLO)  EF, AC-coupled          │                │
                              ▼               │                │
  RFIN ─┤├─► rf_stage ──TAILP,TAILN──► quad ──XP,XN──► if_tia ──► IFP,IFN
  (pad 80 fF)  Q1 CB, Q2/Q3 mirror,   4 × npn13G2      Cherry-Hooper TIA,    (1 kΩ ∥ 0.5 pF)
               Q4 cascode, 50 Ω       Nx = 2, drawn    hv pMOS mode switches,
               in every emitter,      with dummies     low-gain shunt at X
               drawn
                   ▲ VB1                   ▲ VBQ             ▲ NB, GAIN
  IREF ──► bias ───┴─────────────────────────┴─────────────────┘
```

## Results

The table holds every row of the specification and the project's own rows, from `.ci/run` (which runs `make test`) on a clean clone of commit 44da848, which ended SIGNOFF PASS for signoff/micromixer.toml in 16 min 20 s on 8 cores. The transistor figures simulate rf_stage and quad from their extracted layouts (capacitance only) and bias, lo_buffer and if_tia from their schematics, in every row. signoff labels these rows "met on the schematic", because three of the five cells have no layout. The model figures come from the real-number model with the parameters that the model bench took from block runs at the same corner. Each figure is given at the three corners typ (tt, 2.5 V, 27 C), slow_cold (ss with wcs passives and HBTs, 2.25 V, -20 C) and fast_hot (ff with bcs, 2.75 V, 85 C). The two Vce rows give the worse of -20 and 85 C at each corner. The mismatch rows give the worst of 8 fixed-seed samples at typ.

| Row | Limit | typ | slow_cold | fast_hot | Source | Status |
|---|---|---|---|---|---|---|
| High-gain conversion gain, RF 4.0 GHz, IF 100 MHz | at least 12 dB | 15.91 | 17.10 | 14.33 | transistors | met |
| High-gain conversion gain, worst of 8 mismatch samples | at least 12 dB | 15.64 |  |  | transistors | met |
| Low-gain conversion gain | 0 to 6 dB | 3.03 | 4.51 | 1.19 | transistors | met |
| High-gain DSB noise figure (estimate, quad held) | at most 12 dB, stretch 10 dB | 9.34 | 8.85 | 9.99 | transistors | met |
| IF gain at 500 MHz less 50 MHz, high gain | within 3 dB | -0.41 | -0.54 | -0.31 | transistors | met |
| IF gain at 500 MHz less 50 MHz, low gain | within 3 dB | -0.16 | -0.17 | -0.16 | transistors | met |
| RF S11, worst from 3.1 to 4.8 GHz | at most -8 dB, stretch -12 dB | -14.08 | -14.47 | -13.52 | transistors | met |
| Low-gain IIP3, two tones 10 MHz apart | at least -5 dBm | -0.47 | -0.86 | 0.11 | model | met |
| Supply power, worse mode | at most 22 mW at typ | 21.36 |  |  | transistors | met |
| Largest npn13G2 Vce, both modes, -20 and 85 C | at most 1.5 V | 1.31 | 1.35 | 1.27 | transistors | met |
| IF loop phase margin, high gain | at least 50 deg | 132.6 | 127.6 | 140.5 | transistors | met |
| IF loop phase margin, low gain | at least 50 deg | 142.3 | 134.9 | 154.8 | transistors | met |
| Model conversion gain less the transistors', high gain | within 1 dB | -0.19 | -0.18 | -0.19 | model and transistors | met |
| Model conversion gain less the transistors', low gain | within 1 dB | -0.25 | -0.25 | -0.25 | model and transistors | met |
| Low-gain IIP3 on transistors, worse of -35 and -30 dBm per tone (own row) | at least -5 dBm | -0.70 | -1.04 | -0.20 | transistors | met |
| Model low-gain IIP3 less the transistors' (own row) | within 1 dB | 0.23 | 0.18 | 0.30 | model and transistors | met |
| Low-gain least step of the IF amplitude, -30 to 0 dBm (own row) | at least -1 dB | -0.19 | -0.18 | -0.12 | transistors | met |
| High-gain least step of the IF amplitude, -30 to 0 dBm (own row) | at least -1 dB | -0.27 | -0.29 | -0.23 | transistors | met |
| Q1's least Vce, -20 and 85 C (own row) | at least 0.3 V | 0.62 | 0.34 | 0.90 | transistors | met |
| Differential IF DC offset, worst of 8 mismatch samples (own row) | within 25 mV | 15.32 |  |  | transistors | met |
| LO leakage at IF, worst of 8 mismatch samples (own row) | at most 20 mV | 15.05 |  |  | transistors | met |
| RF S11 in signoff/rf_stage.toml (own row) | at most -8 dB | -14.08 | -14.47 | -13.52 | transistors | open (tool) |
| Switching factor k_LO in signoff/quad.toml (own row) | at least 0.9 | 0.976 | 0.981 | 0.966 | transistors | open (tool) |

The benches also print figures that no row holds. The input P1dB is -9.80, -10.37 and -9.19 dBm in low gain and -14.94, -15.09 and -14.57 dBm in high gain. The high-gain IIP3 is -4.91, -4.81 and -4.79 dBm on transistors and -4.91, -4.82 and -4.78 dBm in the model. The two-tone IM3 slope is 2.99 to 3.03 in both modes. The quad's largest Vbc under a -10 dBm tone is 0.46 V in high gain and 0.35 V in low gain.

The two block configurations end SIGNOFF OPEN with DRC clean, LVS matched and the extraction done. Their rows are open as 'tool:' items in signoff/pending, because signoff fails every row of kind analog whose bench holds a neighbour with no layout, and the neighbours stay schematic by design. Each row's own ROW/schematic item, which simulates the extracted block, holds the same limit and passes. All three planted faults are caught: the function fault (the high-gain feedback of if_tia taken to the wrong inputs) fails function_typ, the model fault (if_tia's tail device 32 um wide in place of 320 um) fails iip3_lg at every corner, and the layout fault (the quad's lower collectors crossed in layout/quad.tcl) fails LVS of the quad. The eight crossings of process, supply, temperature and passives outside the three corners are in doc/crossings.md, where every row is met.

doc/datasheet.md is the user guide, with the model's parameters at each corner and the plots.

## Ports

| Port | Direction | Level | Description |
|---|---|---|---|
| VDD, VSS | supply | 2.5 V (2.25 to 2.75 V) | single supply, substrate on VSS |
| RFIN | input | no DC, on-chip 4 pF block | single-ended RF, 50 ohm, 3.1 to 4.8 GHz |
| LOP, LON | input | biased inside at VDD - 0.15 V | differential LO at 0 dBm, 100 ohm termination on chip, driven through DC blocks |
| IFP, IFN | output | common mode about VDD - 1.05 V | differential IF into 1 kohm in parallel with 0.5 pF |
| IREF | input | about 1.05 V | 50 uA reference current sourced into the pin |
| GAIN | input | VDD-domain CMOS | 1 selects high gain, 0 selects low gain |

IFP rises when the quad draws more current from XP. Power is 21.4 mW at typ in either mode.

## Using it

You need the IHP SG13G2 kit under `$PDK_ROOT` (default /opt/pdk), ngspice, xschem, Magic, Netgen, KLayout with its Python module (`$PYTHON_EXE`, default python3), Icarus Verilog, Tcl 8.6 with tcltest, GNU make and patch, and the `signoff` command, which the project needs for its sign-off. `.ci/run` installs the Debian packages that are missing, and the klayout module from PyPI where no Python has it. `make datasheet` also needs gnuplot, which it installs from Debian's gnuplot-nox package where it is missing.

Run the main job, the conversion bench at the typical corner, which prints the conversion gain of both modes, the IF flatness and the power:

    make sim

Run the project's tests and the whole sign-off:

    make test

`make sim BENCH=noise CORNER=slow_cold` runs any other bench at any corner, and `make sim BENCH=model` runs the model bench, which takes the real-number model's parameters from block runs at the corner, runs the model in Icarus and compares it with the whole mixer on transistors. `make model` runs the model's self-checking testbench on the committed typical parameters. `make layout` draws rf_stage and quad into build/layout/ (Magic in batch, with the kit's KLayout PCells for the devices). `make test` draws the layouts, runs the tcltest cases in tests/ and then `signoff run` on every configuration in signoff/ (micromixer, quad, rf_stage), and fails on SIGNOFF FAIL. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in signoff/pending, which CI prints.

`make datasheet` copies the model's typical parameters from the last sign-off run into model/micromixer_params.sv, runs the datasheet's benches at typ (datasheet/datasheet.toml) and the model's testbench, and draws the plots in doc/datasheet/. It takes about 3 minutes and needs a `make signoff` before it. doc/datasheet.md is the user guide.

`make crossings` runs the shortest bench of each block at the eight crossings of crossings/crossings.toml and rewrites doc/crossings.md. It takes about 5 minutes on 8 cores, and CI never runs it.

## Project layout

| Folder | Contents |
|---|---|
| design/ | xschem leaf cells and symbols, mixer.spice, the hand-written top level with the wire loads between the cells, and mixer.sym, the top level's symbol |
| model/ | the real-number SystemVerilog model, its self-checking testbench and the typical parameter package (generated by the model bench) |
| layout/ | Magic Tcl scripts of rf_stage and quad, and pcells.py, which writes the kit's PCells to a device GDS |
| benches/ | ngspice decks: conversion, noise, s11, headroom, two_tone, compression_hg, compression_lg, switching, and benches/model/, the block decks of the model bench |
| scripts/ | Tcl: the loop bench (Tian's method on the real netlist), the model bench and its fits (model.tcl, rffit.tcl), the crossings table and the datasheet's plots |
| tests/ | tcltest cases, tests/cases/ (own inputs), tests/faults/ (planted faults) |
| signoff/ | the configurations (micromixer, quad, rf_stage), the copied limits file and the pending list |
| crossings/ | the crossings configuration, outside signoff/ so that CI never runs it |
| datasheet/ | the datasheet's benches and their configuration, also outside signoff/ |
| doc/ | the datasheet and its plots, the design review table, design failure notes and the crossings table |
