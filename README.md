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
               Q4 cascode, 28 Ω       Nx = 2           hv pMOS mode switches
               in every emitter
                   ▲ VB1                   ▲ VBQ             ▲ NB, GAIN
  IREF ──► bias ───┴─────────────────────────┴─────────────────┘
```

## Results

The table holds every row of the specification, from `signoff run signoff/micromixer.toml` on commit fe32199, with every block simulated from its schematic (no layout is drawn yet). Each figure is given at the three corners typ (tt, 2.5 V, 27 C), slow_cold (ss with wcs passives and HBTs, 2.25 V, -20 C) and fast_hot (ff with bcs, 2.75 V, 85 C). The Vce row gives the worse of -20 and 85 C at each corner. The run ends SIGNOFF OPEN, because the model rows are not built yet.

| Row | Limit | typ | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| High-gain conversion gain, RF 4.0 GHz, IF 100 MHz | at least 12 dB | 16.55 | 17.93 | 14.79 | met |
| High-gain conversion gain, 8 mismatch samples at typ | at least 12 dB | 15.91 (worst sample) | | | met |
| Low-gain conversion gain | 0 to 6 dB | 3.26 | 4.98 | 1.11 | met |
| High-gain DSB noise figure, estimate from .noise with the quad held | at most 12 dB (stretch 10) | 8.75 | 8.31 | 9.41 | met |
| IF gain at 500 MHz less 50 MHz, high gain | within 3 dB | -0.09 | -0.10 | -0.09 | met |
| IF gain at 500 MHz less 50 MHz, low gain | within 3 dB | -0.11 | -0.10 | -0.13 | met |
| RF S11, worst from 3.1 to 4.8 GHz | at most -8 dB (stretch -12) | -14.47 | -14.90 | -13.84 | met |
| Supply power, worse mode | at most 22 mW at typ | 16.18 | | | met |
| Largest npn13G2 Vce, both modes, -20 and 85 C | at most 1.5 V | 1.32 | 1.35 | 1.36 | met |
| IF loop phase margin, high gain | at least 50 deg | 122.5 | 121.1 | 125.6 | met |
| IF loop phase margin, low gain | at least 50 deg | 113.5 | 110.2 | 118.3 | met |
| Low-gain IIP3 (model) | at least -5 dBm | | | | not built |
| Model conversion gain against transistors, each mode | within 1 dB | | | | not built |
| RF stage IIP3 into the held quad (own row) | at least -5 dBm | 5.51 | 1.09 | 6.24 | met |

## Ports

| Port | Direction | Level | Description |
|---|---|---|---|
| VDD, VSS | supply | 2.5 V (2.25 to 2.75 V) | single supply, substrate on VSS |
| RFIN | input | no DC, on-chip 4 pF block | single-ended RF, 50 ohm, 3.1 to 4.8 GHz |
| LOP, LON | input | biased inside at VDD - 0.15 V | differential LO at 0 dBm, 100 ohm termination on chip, driven through DC blocks |
| IFP, IFN | output | common mode about VDD - 1.05 V | differential IF into 1 kohm in parallel with 0.5 pF |
| IREF | input | about 1.05 V | 50 uA reference current sourced into the pin |
| GAIN | input | VDD-domain CMOS | 1 selects high gain, 0 selects low gain |

IFP rises when the quad draws more current from XP. Power is 16.2 mW at typ in either mode.

## Using it

You need the IHP SG13G2 kit under `$PDK_ROOT` (default /opt/pdk), ngspice, xschem, Tcl 8.6 with tcltest, GNU make and patch, and the `signoff` command, which the project needs for its sign-off. `.ci/run` installs the Debian packages that are missing.

Run the main job, the conversion bench at the typical corner, which prints the conversion gain of both modes, the IF flatness and the power:

    make sim

Run the project's tests and the whole sign-off:

    make test

`make sim BENCH=noise CORNER=slow_cold` runs any other bench at any corner. `make test` runs the tcltest cases in tests/ and then `signoff run` on signoff/micromixer.toml, and fails on SIGNOFF FAIL. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in signoff/pending, which CI prints.

## Project layout

| Folder | Contents |
|---|---|
| design/ | xschem leaf cells and symbols, and mixer.spice, the hand-written top level with the estimated wire loads |
| benches/ | ngspice decks: conversion, noise, s11, headroom, rf_iip3 |
| scripts/ | Tcl: the loop bench (Tian's method on the real netlist) |
| tests/ | tcltest cases, tests/cases/ (own inputs), tests/faults/ (planted faults) |
| signoff/ | the configuration, the copied limits file and the pending list |
| doc/ | design review table and design failure notes |
