# SG13G2 UWB downconversion micromixer

The micromixer converts a 3.1 to 4.8 GHz ultra-wideband RF signal to a differential IF of up to 500 MHz on IHP SG13G2. The RF port is single-ended and matched to 50 ohm without a balun. A class-AB micromixer stage turns the RF voltage into a differential current, an npn13G2 Gilbert quad commutates it with the LO, and a Cherry-Hooper transimpedance stage turns the IF current into a voltage for a 1 kohm differential load. The GAIN pin selects a high-gain mode (about 16 dB, for weak signals) or a low-gain mode (about 3 dB, with an input IIP3 near 0 dBm, for strong signals). Every bias is derived from one 50 uA reference current. The IP is untrimmed.

## Block diagram

```
  LOP,LON ──► lo_buffer ──────┐ QBP,QBN
  (100 Ω on chip)  emitter    │
                   followers  ▼
  RFIN ─┤├─► rf_stage ──TAILP,TAILN──► quad ──XP,XN──► if_tia ──► IFP,IFN
  (pad)  class-AB micromixer     npn13G2 Gilbert      Cherry-Hooper TIA,   (1 kΩ ∥ 0.5 pF)
         Q1 common base,         quad with dummies    GAIN selects its
         Q2/Q3 mirror                                 feedback
                   ▲ VB1                ▲ VBQ            ▲ NB, GAIN
  IREF ──► bias ───┴─────────────────────┴────────────────┘
```

| Block | Function | View |
|---|---|---|
| bias | mirrors IREF into the RF stage's bias VB1, the quad-base level VBQ, the LO buffer's level and the IF stage's current sinks | schematic |
| rf_stage | Q1 (common base) and the Q2/Q3 mirror give equal and opposite tail currents of 0.6 mA at rest, with 50 ohm in every emitter for linearity | drawn, 104.8 x 53.3 um |
| quad | four npn13G2 (Nx = 2) in a common-centroid 4 x 4 array with 12 dummies | drawn, 31.5 x 25.7 um |
| lo_buffer | 100 ohm differential termination, emitter followers that take the LO at 0.7 of the port swing, AC coupling to the quad bases | schematic |
| if_tia | Cherry-Hooper transimpedance stage (3.2 mA tail) with hv pMOS switches for the low-gain feedback and a low-gain shunt across X, emitter-follower outputs | schematic |

## Ports

| Port | Direction | DC level | Description |
|---|---|---|---|
| VDD, VSS | supply | 2.5 V | single supply, substrate on VSS |
| RFIN | input | none (4 pF on-chip DC block) | single-ended RF, 50 ohm |
| LOP, LON | input | VDD - 0.15 V inside | differential LO, 0 dBm from 100 ohm, driven through DC blocks |
| IFP, IFN | output | about 1.44 V at typ | differential IF; IFP rises when the RF stage draws more current from XP |
| IREF | input | about 1.05 V | 50 uA reference current sourced into the pin |
| GAIN | input | CMOS, VDD domain | 1 selects high gain, 0 selects low gain |

## Operating conditions

| Quantity | Range |
|---|---|
| Supply VDD | 2.25 to 2.75 V, 2.5 V typical |
| Temperature | -20 to 85 C |
| RF input | 3.1 to 4.8 GHz, 50 ohm source, 80 fF of pad at RFIN |
| LO input | 0 dBm into 100 ohm differential, LO frequency RF - IF |
| IF output | up to 500 MHz, into 1 kohm in parallel with 0.5 pF differential |
| Reference | 50 uA into IREF |
| GAIN | static in use; the switch gates are slowed to edges of about 5 ns |

Power is 21.4 mW at typ in either mode.

## Performance

The table gives every row of the specification and the rows that the project adds, at the three sign-off corners: typ (tt, 2.5 V, 27 C), slow_cold (ss with wcs resistors, capacitors and HBTs, 2.25 V, -20 C) and fast_hot (ff with bcs, 2.75 V, 85 C). Every figure is from `.ci/run` (which runs `make test`) on a clean clone of commit 44da848, which ended SIGNOFF PASS for signoff/micromixer.toml. The transistor figures simulate rf_stage and quad from their extracted layouts (capacitance only) and bias, lo_buffer and if_tia from their schematics with estimated wire loads. The model figures come from the real-number model with the parameters of the same corner. Mismatch rows give the worst of 8 fixed-seed samples at typ.

| Row | Limit | typ | slow_cold | fast_hot | Source |
|---|---|---|---|---|---|
| High-gain conversion gain, RF 4.0 GHz, IF 100 MHz | at least 12 dB | 15.91 | 17.10 | 14.33 | transistors |
| High-gain conversion gain, worst of 8 mismatch samples | at least 12 dB | 15.64 |  |  | transistors |
| Low-gain conversion gain | 0 to 6 dB | 3.03 | 4.51 | 1.19 | transistors |
| High-gain DSB noise figure (estimate, quad held) | at most 12 dB, stretch 10 dB | 9.34 | 8.85 | 9.99 | transistors |
| IF gain at 500 MHz less 50 MHz, high gain | within 3 dB | -0.41 | -0.54 | -0.31 | transistors |
| IF gain at 500 MHz less 50 MHz, low gain | within 3 dB | -0.16 | -0.17 | -0.16 | transistors |
| RF S11, worst from 3.1 to 4.8 GHz | at most -8 dB, stretch -12 dB | -14.08 | -14.47 | -13.52 | transistors |
| Low-gain IIP3, two tones 10 MHz apart | at least -5 dBm | -0.47 | -0.86 | 0.11 | model |
| Supply power, worse mode | at most 22 mW at typ | 21.36 |  |  | transistors |
| Largest npn13G2 Vce, both modes, -20 and 85 C | at most 1.5 V | 1.31 | 1.35 | 1.27 | transistors |
| IF loop phase margin, high gain | at least 50 deg | 132.6 | 127.6 | 140.5 | transistors |
| IF loop phase margin, low gain | at least 50 deg | 142.3 | 134.9 | 154.8 | transistors |
| Model conversion gain less the transistors', high gain | within 1 dB | -0.19 | -0.18 | -0.19 | model and transistors |
| Model conversion gain less the transistors', low gain | within 1 dB | -0.25 | -0.25 | -0.25 | model and transistors |
| Low-gain IIP3 on transistors, worse of -35 and -30 dBm per tone (own row) | at least -5 dBm | -0.70 | -1.04 | -0.20 | transistors |
| Model low-gain IIP3 less the transistors' (own row) | within 1 dB | 0.23 | 0.18 | 0.30 | model and transistors |
| Low-gain least step of the IF amplitude, -30 to 0 dBm (own row) | at least -1 dB | -0.19 | -0.18 | -0.12 | transistors |
| High-gain least step of the IF amplitude, -30 to 0 dBm (own row) | at least -1 dB | -0.27 | -0.29 | -0.23 | transistors |
| Q1's least Vce, -20 and 85 C (own row) | at least 0.3 V | 0.62 | 0.34 | 0.90 | transistors |
| Differential IF DC offset, worst of 8 mismatch samples (own row) | within 25 mV | 15.32 |  |  | transistors |
| LO leakage at IF, worst of 8 mismatch samples (own row) | at most 20 mV | 15.05 |  |  | transistors |

The noise figure is an estimate from .noise with the quad held in each switching state, since ngspice has no periodic noise analysis. The input P1dB is about -9.8 dBm in low gain and -14.9 dBm in high gain at typ, and the output compresses monotonically up to 0 dBm in both modes.

The plots are made by `make datasheet`, which runs the benches of datasheet/datasheet.toml at typ on the transistors (rf_stage and quad extracted) and the model's testbench, and reads the sign-off points from the CI run above. Each plot names its commit and source in its footer.

![Conversion gain across the band](datasheet/cg_band.png)

The conversion gain is flat across the band within 0.05 dB, with the LO 100 MHz below the RF. The points at 4.0 GHz are the sign-off figures at the three corners.

![IF response](datasheet/if_response.png)

The IF response is taken with several -40 dBm tones in one run and the LO at 3.9 GHz. Above 1 GHz of IF the RF tones lie above the band.

![S11](datasheet/s11.png)

![Model two-tone output](datasheet/model_two_tone.png)

The model's low-gain output at -30 dBm per tone shows the IM3 products 10 MHz either side of the tones, about 59 dB under them.

## Using the IP

### In a schematic

Add the `design` folder to xschem's library path and place `mixer.sym`. Its symbol includes `build/netlist/micromixer.spice`, which `make netlist` writes from the five leaf schematics and design/mixer.spice. Your testbench must load the kit's ngspice models (the corner .lib files of MOS lv and hv, RES, CAP, HBT and DIO).

### In SPICE

```
.include build/netlist/micromixer.spice
xmix vdd 0 rfin lop lon ifp ifn iref gain mixer
```

The subcircuit's pins are in the order VDD VSS RFIN LOP LON IFP IFN IREF GAIN. Feed IREF from a current source of 50 uA, drive LOP and LON through DC blocks (10 pF or more), and leave RFIN without DC. benches/ports.inc holds the ports that every bench of the project uses.

### In a chip simulation

The real-number model is model/micromixer.sv. It reads like its equations:

| Stage | Equation |
|---|---|
| RF stage | i = I_S·tanh(G1·v/I_S) with I_S = √(G1³/(3·\|G3\|)) when G3 < 0, v the available RF voltage |
| Quad | i_mix = K_LO·sgn(LO)·i, the LO edge placed inside the time step |
| Image filter | second-order Butterworth low pass at 1.5 GHz |
| IF stage | v = R_T·I_B·tanh(i_IF/I_B) with I_B = √(1/(3·\|B3\|)) when B3 < 0, then one real pole at F_IF |
| IF output | the pole's output clipped at ±V_CLIP |
| Noise | Gaussian voltage at the RF input, sized so that the DSB noise figure is NF_DSB |

Each tanh has the same first- and third-order terms as the cubic G1·v + G3·v³ (or i_IF + B3·i_IF³) that the block runs measure, and it is bounded, so the model compresses monotonically with no fold-back and no phase reversal. An expansive stage (G3 > 0, or B3 > 0) keeps its cube up to V_TURN (or I_TURN) and holds its value beyond. In the present circuit both stages are compressive at every corner, so V_TURN and I_TURN are measured and printed but not used.

Compile it with its parameter package and your own files:

```
iverilog -g2012 -o sim model/micromixer_params.sv model/micromixer.sv your_tb.sv
```

```
micromixer #(.NOISE_SEED(7)) mixer (.rf(rf), .lo(lo), .gain(gain), .if_p(if_p), .if_n(if_n));
```

`rf` is the available RF voltage in volts (half the EMF of a 50 ohm source), `lo` any real LO waveform (only its sign is used), and `if_p` and `if_n` the IF outputs in volts about VCM_IF. The model steps every 1 ps (parameter STEP), so drive `rf` at that rate or finer. Set ADD_NOISE to 0 for distortion runs, because the model's noise in a 10 MHz bin is comparable with the IM3 products at -35 dBm per tone.

model/micromixer_params.sv holds the typical corner, and `make datasheet` replaces it with the package of the last sign-off run. The committed package and the table below come from `signoff sim signoff/micromixer.toml model --corner CORNER --samples 0` at each corner, with rf_stage and quad extracted. Each run writes its package into its run folder. The parameters of the three corners are:

| Parameter | Unit | typ HG | typ LG | slow_cold HG | slow_cold LG | fast_hot HG | fast_hot LG |
|---|---|---|---|---|---|---|---|
| G1 | S | 0.0192 | 0.0192 | 0.01916 | 0.01916 | 0.01904 | 0.01904 |
| G3 | A/V³ | -0.1638 | -0.1638 | -0.1975 | -0.1974 | -0.1244 | -0.1244 |
| V_TURN | mV | 25.1 | 25.1 | 25.1 | 25.1 | 25.1 | 25.1 |
| K_LO |  | 0.9753 | 0.9753 | 0.9806 | 0.9806 | 0.9658 | 0.9658 |
| R_T | ohm | 513.7 | 115.6 | 587.4 | 136.7 | 436.2 | 95.2 |
| B3 | 1/A² | -2.282e+05 | -4.439e+04 | -2.084e+05 | -4.031e+04 | -2.425e+05 | -4.871e+04 |
| I_TURN | mA | 0.50 | 0.50 | 0.50 | 0.50 | 0.50 | 0.50 |
| V_CLIP | mV | 358.3 | 199.7 | 387.1 | 223.0 | 324.6 | 174.6 |
| F_IF | GHz | 1.687 | 3.655 | 1.458 | 3.430 | 1.935 | 3.765 |
| VCM_IF | V | 1.438 | 1.441 | 1.121 | 1.125 | 1.769 | 1.772 |
| NF_DSB | dB | 9.34 | 13.19 | 8.85 | 12.21 | 9.99 | 14.47 |

G1 is the differential tail current per available RF volt, K_LO the normalised switching factor (π/2)·I_IF/I_RF, which is 1 for an ideal square wave, and R_T the differential transimpedance at 10 MHz. V_TURN is an available RF amplitude, I_TURN a differential IF current amplitude and V_CLIP a differential IF voltage. NF_DSB in low gain is the noise bench's estimate in that mode, which no row holds. V_TURN and I_TURN sit at the first level of their sweeps (-22 dBm and 0.5 mA) because the gain of both stages falls from the start.

The model bench (scripts/model.tcl) takes every parameter from block runs at the corner, never from the whole-mixer benches that the model is compared with. G1 and K_LO come from a -40 dBm tone through bias, rf_stage, lo_buffer and quad with the LO running and X held at the IF stage's input level, and G3 from two tones at -35 and -30 dBm in the same circuit. V_TURN is the level of highest gain in a sweep of one tone from -22 to +5 dBm through the same circuit. R_T, F_IF and VCM_IF come from an AC run of if_tia. B3 comes from if_tia driven by the quad's own recorded output current, less the front end's own third order, because the IF stage cubes harder under that drive than under pure IF tones. V_CLIP and I_TURN come from if_tia driven by a 100 MHz tone of 0.5 to 8 mA differential, whose two sides keep the product of the quad's quiescent currents as the class-AB RF stage does. V_CLIP is π/4 of the largest IF tone of that sweep, so that the model's output, clipped hard when overdriven, never carries a larger tone than the IF stage does. The waveform's own peak lies 9 to 20% higher. NF_DSB comes from the noise bench in each mode.

### Valid range of the model

The model is valid for a single tone or a two-tone pair from the noise floor up to 0 dBm available, the absolute maximum input, in both modes. Up to -4 dBm its compression stays within 1 dB of the transistors' (own rows model_compression_*), and up to 0 dBm its output compresses monotonically (own rows model_monotonic_*). Its testbench holds the sweep monotonic, with the IF phase within 5 deg, up to +6 dBm. Beyond the IF stage's largest tone the transistors' output falls by up to 0.29 dB a step, while the model's holds. The table gives the model's figures against the whole mixer on transistors, each compression being the conversion gain at that level less the gain at -30 dBm, from the same `signoff sim` runs.

| Figure | typ HG | typ LG | slow_cold HG | slow_cold LG | fast_hot HG | fast_hot LG |
|---|---|---|---|---|---|---|
| Model least step, -30 to 0 dBm (dB) | 0.03 | 0.29 | 0.02 | 0.22 | 0.04 | 0.41 |
| Model input P1dB (dBm) | -13.85 | -9.44 | -13.87 | -9.75 | -13.66 | -8.95 |
| Transistors' input P1dB, compression benches (dBm) | -14.94 | -9.80 | -15.09 | -10.37 | -14.57 | -9.19 |
| Model compression at -10 dBm (dB) | -3.28 | -0.87 | -3.70 | -0.94 | -2.74 | -0.78 |
| Transistors' compression at -10 dBm (dB) | -3.58 | -0.95 | -3.93 | -1.07 | -3.13 | -0.82 |
| Model compression at -4 dBm (dB) | -8.78 | -2.83 | -9.28 | -3.05 | -8.09 | -2.58 |
| Transistors' compression at -4 dBm (dB) | -9.45 | -3.37 | -9.93 | -3.66 | -8.72 | -2.99 |

The transistors' P1dB figures are those of the compression benches in the CI run on commit 44da848, which the model bench does not repeat.

## Known limits

- The noise figure is an estimate from .noise with the quad held, not a periodic noise analysis.
- bias, lo_buffer and if_tia are not drawn. Their wire loads (30 fF on each X node, 15 fF on each quad base, 2 fF on each tail) are estimates.
- The configurations of the drawn blocks, signoff/rf_stage.toml and signoff/quad.toml, end SIGNOFF OPEN. signoff fails every row of kind analog whose bench holds a neighbour with no layout, and the neighbours stay schematic by design. Both rows are listed in signoff/pending, and the items that simulate each extracted block among its schematic neighbours pass (S11 -13.5 dB at worst, k_LO 0.966 at worst).
- Power has 0.64 mW of margin at typ against the 22 mW limit.
- The model's small-signal terms are fitted at -35 and -30 dBm per tone, and its tanh forms and clip are bounds, not a fit of the large-signal curve. Its input P1dB lies 0.2 to 0.6 dB above the transistors' in low gain and 0.9 to 1.2 dB above in high gain, and its output does not fall past the IF stage's largest tone as the transistors' does slightly. Its gain does not follow the LO amplitude, the supply or the temperature within a run, and a GAIN change takes effect at once. It has one IF pole and no peaking, while the IF stage's transimpedance at 100 MHz is 0.16 dB (high gain) and 0.25 dB (low gain) above R_T in the model bench at typ, which is most of the model's conversion gain error. It has no DC offset and no LO leakage at IF.
- The model's IIP3 is compared with the transistors' as the larger of the two IM3 products on transistors and their mean in the model, whose products are equal.
