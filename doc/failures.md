# Design failures

Each note gives what failed, its cause and its fix. Every figure is from a schematic simulation, and each note names its run.

## RF stage IIP3 under the limit at slow_cold

The first RF stage had 90 ohm under Q2 and Q3 and nothing under Q1. Its IIP3 into the held quad was -6.2 dBm at slow_cold in the rf_iip3 bench, run once outside CI on the undegenerated netlists, and -4.3 dBm at typ in a block run of bias and rf_stage with a stand-in quad. The 4 pF DC block is about 4 kohm at the 10 MHz tone spacing, so Q1's second-order current has no return through the source and mixes back into the third order. About 28 ohm of rppd in all three emitters, with 4× that in the replica, makes the halves equal and cancels the even-order terms. The rf_iip3 bench now gives +1.1 dBm at slow_cold in the sign-off run.

## IIP3 extrapolated from too large a tone

Block two-tone runs of bias and rf_stage at -20 dBm per tone read about 3 dB better than at -35 dBm, because IM3 grew nearer 2:1 than 3:1 there. The rf_iip3 bench uses -35 dBm per tone.

## Low transimpedance in the first IF stage

In AC runs of if_tia alone, with R_FH of 799 ohm the IF stage gave 527 ohm in high gain and 130 ohm in low gain, under the 560 and 135 ohm that the first budget asked for. The current fed forward through R_F, re and the follower loss had been left out. R_FH was raised to 851 ohm and the feedback sized from the exact expression in the if_tia schematic.

## Low-gain conversion gain at the top of its window

In the conversion bench at each corner (`signoff sim`), with R_FL at 248 ohm the whole mixer gave 4.3 dB of low gain at typ and 5.96 dB at slow_cold, 0.04 dB under the 6 dB limit, because the quad and RF stage lose less than budgeted (k_LO is 0.98, not 0.95). R_FL at 190 ohm overshot to 0.37 dB at fast_hot. R_FL at 211 ohm centres the corners at 1.1 to 5.0 dB.

## Slow switch gate edges

In transients of if_tia alone, with 8.9 kohm in series with the switch gates the GAIN edges were 5.2 to 6.3 ns, over the 3 to 5 ns target. 6.4 kohm gives 4.2 to 4.9 ns.

## LO follower slewing with a base shunt capacitor

In transients of lo_buffer and quad, a 0.1 to 0.15 pF cap_cmim from each quad base to VSS, tried to trim the LO to ±0.2 V, made the followers slew-limit on the falling edge, since 0.6 mA into about 0.13 pF is slower than the LO's 5.4 V/ns. The shunt was removed. The LO reaches the quad at ±0.21 V per side at typ and ±0.22 V at slow_cold.

## Quad saturation under a -10 dBm tone (open)

In the headroom bench of the sign-off run, the quad's largest Vbc reaches 0.76 V in high gain and 0.57 V in low gain under a -10 dBm tone at slow_cold and -20 C, against the plan's rule of 0.5 V. X falls by the class-AB rise of the mean current and also swings with the IF signal, which the plan's budget left out. Every Vce stays under 1.36 V and no row fails, so this is left for the corner work. Lowering VBQ toward VDD - 0.15 V, or a smaller RL1 drop, are the candidates.

## Low-gain overdrive beyond the quad's range

In DC sweeps of if_tia alone, with 3 mA of extra one-sided current drawn from X in low gain (far past the point where Q6 cuts off), Q8 reached 1.42 to 1.45 V at slow_cold, because the low-gain feedback (218 ohm when this was run) pulls its Y node down. The quad cannot deliver that current, so no change was made. Up to the cut-off point Q8 stays at or below 1.21 V.
