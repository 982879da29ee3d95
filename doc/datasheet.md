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
| quad | four npn13G2 devices, each two Nx = 1 units in parallel, in a common-centroid 2 x 4 core with a row of two dummies above and below | drawn, 12.5 x 38.2 um |
| lo_buffer | 100 ohm differential termination, emitter followers that take the LO at 0.7 of the port swing, AC coupling to the quad bases | schematic |
| if_tia | Cherry-Hooper transimpedance stage (3.2 mA tail), X fed by hv pMOS current sources under a common-mode loop, current-limited feedback switched by GAIN, npn clamps from VDD to X, emitter-follower outputs | schematic |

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
| RF level | rated input -10 dBm available; absolute maximum 0 dBm in either mode over the whole supply and temperature range, where devices may saturate but no npn13G2 exceeds 1.5 V of Vce and the gain recovers within 1 dB in 50 ns |
| Power-up | VDD rises from 0 V to its final value in 1 us or longer, the ramp that the power-up row is run with; at 2.75 V, ramps of 500 ns or faster take Q1, the IF stage's input pair or the LO followers above 1.5 V of Vce; IREF may arrive after VDD; once IREF steps to 50 uA, the supply current and IF common mode settle within 1 % in 2 us |

Power is 21.7 mW at typ and 24.3 mW at fast_hot (ff, 2.75 V, 85 C) in either mode, from the conversion bench of `make signoff` on commit 13c3623.

## Performance

The table gives every row of the specification and the rows that the project adds, at the three sign-off corners: typ (tt, 2.5 V, 27 C), slow_cold (ss with wcs resistors, capacitors and HBTs, 2.25 V, -20 C) and fast_hot (ff with bcs, 2.75 V, 85 C). Every figure is from `make signoff` on commit 13c3623, which ended SIGNOFF PASS for signoff/micromixer.toml. Rows taken at several temperatures or supplies give the worst of them at each corner. The transistor figures simulate rf_stage and quad from their extracted layouts (capacitance only) and bias, lo_buffer and if_tia from their schematics with estimated wire loads. The model figures come from the real-number model with the parameters of the same corner. Mismatch rows give the worst of 8 fixed-seed samples at typ.

| Row | Limit | typ | slow_cold | fast_hot | Source |
|---|---|---|---|---|---|
| High-gain conversion gain, RF 4.0 GHz, IF 100 MHz | at least 12 dB | 15.85 | 16.67 | 14.86 | transistors ||
| High-gain conversion gain, worst of 8 mismatch samples | at least 12 dB | 15.50 |  |  | transistors ||
| Low-gain conversion gain | 0 to 6 dB | 4.16 | 5.21 | 2.94 | transistors ||
| High-gain DSB noise figure (estimate, quad held) | at most 12 dB, stretch 10 dB | 10.68 | 10.27 | 11.16 | transistors ||
| IF gain at 500 MHz less 50 MHz, high gain | within 3 dB | 0.06 | 0.28 | -0.22 | transistors ||
| IF gain at 500 MHz less 50 MHz, low gain | within 3 dB | 0.72 | 0.96 | 0.49 | transistors ||
| RF S11, worst from 3.1 to 4.8 GHz | at most -8 dB, stretch -12 dB | -14.08 | -14.47 | -13.52 | transistors ||
| Low-gain IIP3, two tones 10 MHz apart | at least -5 dBm | 1.25 | 0.55 | 2.07 | model ||
| Supply power, worse mode | at most 22 mW at typ | 21.69 |  |  | transistors ||
| Largest npn13G2 Vce at -10 dBm, both modes, -20 and 85 C | at most 1.5 V | 1.29 | 1.33 | 1.25 | transistors ||
| IF loop phase margin, high gain | at least 50 deg | 72.1 | 68.2 | 77.2 | transistors ||
| IF loop phase margin, low gain | at least 50 deg | 65.8 | 58.5 | 74.2 | transistors ||
| Model conversion gain less the transistors', high gain | within 1 dB | -0.12 | -0.13 | -0.11 | model and transistors ||
| Model conversion gain less the transistors', low gain | within 1 dB | -0.09 | -0.10 | -0.07 | model and transistors ||
| IF gain at 500 MHz less 50 MHz, high gain (own row) | within 0.5 dB | 0.06 | 0.28 | -0.22 | transistors ||
| Gain at IF 1.5 GHz (RF 5.4 GHz) less IF 50 MHz, high gain (own row) | at most -5 dB at typ | -7.60 |  |  | transistors ||
| IF loop gain at 1 MHz, high gain (own row) | at least 5 | 7.59 | 9.39 | 5.84 | transistors ||
| IF loop gain at 1 MHz, low gain (own row) | at least 5 | 8.18 | 10.10 | 6.38 | transistors ||
| Common-mode loop phase margin, worse mode (own row) | at least 50 deg | 81.8 | 85.5 | 78.7 | transistors ||
| Largest npn13G2 Vce at 0 dBm, -20 and 85 C, 2.25 and 2.75 V (own row) | at most 1.5 V | 1.31 | 1.35 | 1.28 | transistors ||
| Quad's largest Vbc over the whole record from a -10 dBm tone's onset, both GAIN edges, -20 and 85 C (own row) | at most 0.5 V | 0.483 | 0.486 | 0.480 | transistors ||
| Q1's least Vce over the same record, -20 and 85 C (own row) | at least 0.3 V | 0.622 | 0.342 | 0.898 | transistors ||
| Recovery to within 1 dB after 20 ns at 0 dBm, high gain (own row) | at most 50 ns | 11.5 | 9.0 | 16.5 | transistors ||
| Recovery to within 1 dB after 20 ns at 0 dBm, low gain (own row) | at most 50 ns | 34.5 | 26.5 | 40.0 | transistors ||
| Largest npn13G2 Vce at power-up, VDD ramped in 1 us, IREF ramped to 50 uA in 1 us, 1 us after VDD, 10 pF LO DC blocks, 2.25 and 2.75 V (own row) | at most 1.5 V | 1.33 | 1.48 | 1.34 | transistors ||
| Supply current within 1 % after IREF steps to 50 uA (own row) | at most 2 us | 0.149 | 0.159 | 0.140 | transistors ||
| IF common mode within 1 % after IREF steps to 50 uA (own row) | at most 2 us | 0.099 | 0.117 | 0.083 | transistors ||
| Low-gain IIP3 on transistors, worse of -35 and -30 dBm per tone (own row) | at least -5 dBm | 1.77 | 1.23 | 2.43 | transistors ||
| Model low-gain IIP3 less the transistors' (own row) | within 1 dB | -0.53 | -0.69 | -0.36 | model and transistors ||
| Model low-gain IIP3 at typ, the model fault's row (own row) | at least -5 dBm | 1.25 |  |  | model ||
| Low-gain least step of the IF amplitude, -30 to 0 dBm (own row) | at least -1 dB | -0.72 | -0.87 | -0.56 | transistors ||
| High-gain least step of the IF amplitude, -30 to 0 dBm (own row) | at least -1 dB | -0.12 | -0.17 | -0.11 | transistors ||
| Model least step, -30 to 0 dBm, high gain (own row) | at least -1 dB | 0.02 | 0.02 | 0.02 | model ||
| Model least step, -30 to 0 dBm, low gain (own row) | at least -1 dB | 0.13 | 0.11 | 0.14 | model ||
| Model compression less the transistors' at -10 dBm, high gain (own row) | within 1 dB | -0.41 | -0.30 | -0.40 | model and transistors ||
| Model compression less the transistors' at -4 dBm, high gain (own row) | within 1 dB | 0.17 | 0.39 | 0.08 | model and transistors ||
| Model compression less the transistors' at -10 dBm, low gain (own row) | within 1 dB | -0.15 | -0.18 | -0.14 | model and transistors ||
| Model compression less the transistors' at -4 dBm, low gain (own row) | within 1 dB | -0.56 | -0.65 | -0.52 | model and transistors ||
| Differential IF DC offset, worst of 8 mismatch samples (own row) | within 25 mV | -13.81 |  |  | transistors ||
| LO leakage at IF, worst of 8 mismatch samples (own row) | at most 20 mV | 3.77 |  |  | transistors ||
| RF S11 in signoff/rf_stage.toml (own row) | at most -8 dB | -14.08 | -14.47 | -13.52 | transistors |
| Switching factor k_LO in signoff/quad.toml (own row) | at least 0.9 | 0.975 | 0.980 | 0.965 | transistors |

The noise figure is an estimate from .noise with the quad held in each switching state, since ngspice has no periodic noise analysis. The input P1dB is -13.8 dBm in high gain at every corner and -6.6 to -7.2 dBm in low gain, and the output compresses monotonically up to 0 dBm in both modes.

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

The subcircuit's pins are in the order VDD VSS RFIN LOP LON IFP IFN IREF GAIN. Feed IREF from a current source of 50 uA, drive LOP and LON through DC blocks of 10 pF, the size that the power-up row is run with, and leave RFIN without DC. Larger blocks slow the LO bias at power-up: with blocks of 100 pF the LO followers exceed 1.5 V of Vce at ss and 2.75 V. benches/ports.inc holds the ports that every bench of the project uses.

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

Each tanh has the same first- and third-order terms as the cubic G1·v + G3·v³ (or i_IF + B3·i_IF³) that the block runs measure, and it is bounded, so the model compresses monotonically with no fold-back and no phase reversal. An expansive front end (G3 > 0) keeps its cube up to V_TURN and holds its value beyond. An expansive IF stage (B3 > 0) keeps its cube up to I_TURN, where its gain is highest, and goes on at that gain beyond, up to V_CLIP, as the IF stage's output still rises there. In the present circuit both stages are compressive in both modes at every corner, so V_TURN and I_TURN are measured and printed but not used.

Compile it with its parameter package and your own files:

```
iverilog -g2012 -o sim model/micromixer_params.sv model/micromixer.sv your_tb.sv
```

```
micromixer #(.NOISE_SEED(7)) mixer (.rf(rf), .lo(lo), .gain(gain), .if_p(if_p), .if_n(if_n));
```

`rf` is the available RF voltage in volts (half the EMF of a 50 ohm source), `lo` any real LO waveform (only its sign is used), and `if_p` and `if_n` the IF outputs in volts about VCM_IF. The model steps every 1 ps (parameter STEP), so drive `rf` at that rate or finer. Set ADD_NOISE to 0 for distortion runs, because the model's noise in a 10 MHz bin is comparable with the IM3 products at -35 dBm per tone.

model/micromixer_params.sv holds the typical corner, and `make datasheet` replaces it with the package of the last sign-off run. The table below comes from the model bench of `make signoff` on commit 13c3623 at each corner, with rf_stage and quad extracted, and each run writes its package into its run folder. The committed package is that run's typical one. The parameters of the three corners are:

| Parameter | Unit | typ HG | typ LG | slow_cold HG | slow_cold LG | fast_hot HG | fast_hot LG |
|---|---|---|---|---|---|---|---|
| G1 | S | 0.01919 | 0.01919 | 0.01916 | 0.01916 | 0.01903 | 0.01903 |
| G3 | A/V³ | -0.1702 | -0.1702 | -0.2072 | -0.2072 | -0.1287 | -0.1287 |
| V_TURN | mV | 25.1 | 25.1 | 25.1 | 25.1 | 25.1 | 25.1 |
| K_LO |  | 0.9746 | 0.9746 | 0.9800 | 0.9800 | 0.9650 | 0.9650 |
| R_T | ohm | 516.2 | 134.3 | 564.6 | 150.8 | 470.4 | 119.2 |
| B3 | 1/A² | -1.286e+05 | -7.999e+03 | -1.180e+05 | -6.544e+03 | -1.522e+05 | -1.107e+04 |
| I_TURN | mA | 0.50 | 1.20 | 0.50 | 1.22 | 0.50 | 1.15 |
| V_CLIP | mV | 323.2 | 189.3 | 353.8 | 208.6 | 296.9 | 170.3 |
| F_IF | GHz | 1.012 | 2.395 | 1.041 | 2.422 | 0.957 | 2.282 |
| VCM_IF | V | 1.434 | 1.435 | 1.117 | 1.117 | 1.766 | 1.767 |
| NF_DSB | dB | 10.68 | 12.13 | 10.27 | 11.49 | 11.16 | 12.92 |

G1 is the differential tail current per available RF volt, K_LO the normalised switching factor (π/2)·I_IF/I_RF, which is 1 for an ideal square wave, and R_T the differential transimpedance at 10 MHz. V_TURN is an available RF amplitude, I_TURN a differential IF current amplitude and V_CLIP a differential IF voltage. NF_DSB in low gain is the noise bench's estimate in that mode, which no row holds. V_TURN sits at the first level of its sweep (-22 dBm) because the front end's gain falls from the start. In low gain the IF stage's gain is highest at about 1.2 mA.

The model bench (scripts/model.tcl) takes every parameter from block runs at the corner, never from the whole-mixer benches that the model is compared with. G1 and K_LO come from a -40 dBm tone through bias, rf_stage, lo_buffer and quad with the LO running and X held at the IF stage's input level, and G3 from two tones at -35 and -30 dBm in the same circuit. V_TURN is the level of highest gain in a sweep of one tone from -22 to +5 dBm through the same circuit. R_T, F_IF and VCM_IF come from an AC run of if_tia. B3 comes from if_tia driven by the quad's own recorded output current, because the IF stage cubes harder under that drive than under pure IF tones. The model has no memory, so its IM3 is the real part of the front end's own IM3, passed by the IF stage, plus B3's. At each level B3 makes that as large as the IF stage's larger output IM3 product, as the transistors' IIP3 is taken from the larger product. Where the two modes hold X within 1 mV of each other, as they do at every corner, one set of front-end runs serves both modes. V_CLIP and I_TURN come from if_tia driven by a 100 MHz tone of 0.5 to 8 mA differential, whose two sides keep the product of the quad's quiescent currents as the class-AB RF stage does. V_CLIP is π/4 of the largest IF tone of that sweep, so that the model's output, clipped hard when overdriven, never carries a larger tone than the IF stage does. The waveform's own peak lies 9 to 20% higher. NF_DSB comes from the noise bench in each mode.

### Valid range of the model

The model is valid for a single tone or a two-tone pair from the noise floor up to 0 dBm available, the absolute maximum input, in both modes. Up to -4 dBm its compression stays within 1 dB of the transistors' (own rows model_compression_*), and up to 0 dBm its output compresses monotonically (own rows model_monotonic_*). Its testbench holds the sweep monotonic, with the IF phase within 5 deg, up to +6 dBm. Beyond the IF stage's largest tone the transistors' low-gain output falls by up to 0.87 dB a step, while the model's holds. The table gives the model's figures against the whole mixer on transistors, each compression being the conversion gain at that level less the gain at -30 dBm, from the same `signoff sim` runs.

| Figure | typ HG | typ LG | slow_cold HG | slow_cold LG | fast_hot HG | fast_hot LG |
|---|---|---|---|---|---|---|
| Model least step, -30 to 0 dBm (dB) | 0.02 | 0.13 | 0.02 | 0.11 | 0.02 | 0.14 |
| Model input P1dB (dBm) | -13.87 | -7.86 | -13.90 | -8.43 | -13.69 | -7.48 |
| Transistors' input P1dB, compression benches (dBm) | -13.76 | -7.02 | -13.79 | -7.20 | -13.75 | -6.60 |
| Model compression at -10 dBm (dB) | -3.98 | -0.61 | -4.02 | -0.71 | -3.77 | -0.51 |
| Transistors' compression at -10 dBm (dB) | -3.57 | -0.45 | -3.71 | -0.53 | -3.37 | -0.36 |
| Model compression at -4 dBm (dB) | -9.62 | -3.45 | -9.67 | -3.69 | -9.38 | -3.13 |
| Transistors' compression at -4 dBm (dB) | -9.79 | -2.90 | -10.06 | -3.04 | -9.46 | -2.61 |

All figures come from `make signoff` on commit 13c3623. The transistors' P1dB figures are those of the compression benches, which the model bench does not repeat.

## Known limits

- The noise figure is an estimate from .noise with the quad held, not a periodic noise analysis.
- bias, lo_buffer and if_tia are not drawn. Their wire loads (30 fF on each X node, 15 fF on each quad base, 2 fF on each tail) are estimates.
- The configurations of the drawn blocks, signoff/rf_stage.toml and signoff/quad.toml, end SIGNOFF OPEN. signoff fails every row of kind analog whose bench holds a neighbour with no layout, and the neighbours stay schematic by design. Both rows are listed in signoff/pending, and the items that simulate each extracted block among its schematic neighbours pass (S11 -13.5 dB at worst, k_LO 0.965 at worst).
- Power has 0.31 mW of margin at typ against the 22 mW limit.
- The model's small-signal terms are fitted at -35 and -30 dBm per tone, and its tanh forms and clip are bounds, not a fit of the large-signal curve. Its input P1dB lies within 0.2 dB of the transistors' in high gain and 0.8 to 1.2 dB under it in low gain, and its output does not fall past the IF stage's largest tone as the transistors' does slightly. Its gain does not follow the LO amplitude, the supply or the temperature within a run, and a GAIN change takes effect at once. It has one IF pole and no peaking, while the IF stage's transimpedance at 100 MHz is 0.16 dB (high gain) and 0.25 dB (low gain) above R_T in the model bench at typ on commit e236730, which is most of the model's conversion gain error. It has no DC offset and no LO leakage at IF.
- The model's IIP3 is compared with the transistors' as the larger of the two IM3 products on transistors and their mean in the model, whose products are equal. B3 is fitted so that the model's IM3 matches the IF stage's larger product, so the model's low-gain IIP3 lies 0.36 to 0.69 dB under the transistors'.
