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

## Quad saturation under a -10 dBm tone

In the headroom bench of the first circuit's sign-off run (commit fe32199), the quad's largest Vbc reached 0.76 V in high gain and 0.57 V in low gain under a -10 dBm tone at slow_cold and -20 C, against the plan's rule of 0.5 V. X falls by the class-AB rise of the mean current and also swings with the IF signal, which the plan's budget left out. The fix came with the linearity redesign and is described under "Quad saturation under a -10 dBm tone (closed)".

## Low-gain overdrive beyond the quad's range

In DC sweeps of if_tia alone, with 3 mA of extra one-sided current drawn from X in low gain (far past the point where Q6 cuts off), Q8 reached 1.42 to 1.45 V at slow_cold, because the low-gain feedback (218 ohm when this was run) pulls its Y node down. The quad cannot deliver that current, so no change was made. Up to the cut-off point Q8 stays at or below 1.21 V.

## Low-gain IIP3 of the whole mixer under the limit

The first circuit gave a low-gain IIP3 of -5.1 dBm at typ and -7.3 dBm at slow_cold in the two_tone bench (`signoff sim` at each corner), against the specification's -5 dBm, while the held-quad rf_iip3 row read +1.1 dBm. Two causes were found in scratch copies of the netlists at slow_cold, one change at a time. The tails follow the higher quad base at twice the LO rate (0.18 V peak to peak), and their capacitance draws 150 uA at 7.8 GHz against 390 uA of tail current, so the commutation depends on the tail current. No pair cut off at -35 dBm (the least pair current was 170 uA), but 1 fF tail loads gave -4.1 dBm, 40 fF gave -8.4 dBm, and 200 uA of extra DC through the quad alone gave -3.9 dBm, the same as I0 at 0.6 mA. With that fixed, the quad current alone reached +0.6 dBm and the whole mixer still only -3.5 dBm, because the IF pair amplifies the quad's sum products near 7.9 GHz into Y and the followers distort them into the 0.5 pF load. A 1 GHz low-pass between the quad and the IF stage recovered 1.4 dB, and 0.8 mA followers cost 0.8 dB. I0 is now 0.6 mA with 50 ohm emitter resistors, the followers take the LO at 0.7 of the port swing, the IF tail is 3.2 mA and the low-gain shunt RSH holds X. The two_tone bench now gives -0.8 dBm at typ, -1.1 dBm at slow_cold and -0.4 dBm at fast_hot.

## Low-gain fold-back beyond -10 dBm

In single-tone runs of the first circuit at typ, the low-gain conversion gain was -0.1 dB at -10 dBm, -8.8 dB at -6 dBm and -29.5 dB at -4 dBm, and the output recovered at -2 dBm with its phase turned. At -4 dBm Q5 carried no current while Q6 carried 1.5 mA of the 1.6 mA tail, and 1.0 mA of input current ran from YP through the feedback into XP, all of it through RL2P, so Y turned in phase with the input. Past that point the output falls at RL2·RL1/(RL1 + RL2 + RF), 172 ohm, faster than the 130 ohm transimpedance made it rise. In low gain a switched shunt RSH (380 ohm with its switch) now lies across X, so an overload current runs mostly into RSH, and the 3.2 mA tail covers the IF current up to about -4 dBm. A 60 ohm shunt stopped the fold-back alone but took the low-gain loop gain under 1, which the loop bench cannot measure. The compression_lg bench now gives a least step of -0.19 dB at typ, -0.14 dB at slow_cold and -0.16 dB at fast_hot, with the input P1dB at -10.1, -10.8 and -9.6 dBm.

## Quad saturation under a -10 dBm tone (closed)

After the two fixes above, the headroom bench gives a largest quad Vbc of 0.47 V in high gain and 0.36 V in low gain at slow_cold and -20 C, under the plan's 0.5 V rule. The LO tap lowers the base swing, RSH holds X in low gain, and RL1 drops 0.22 V in place of 0.25 V. At 0.25 V the high-gain figure was 0.51 V.

## LO leakage at IF under mismatch

In the conversion bench's 8 mismatch samples at typ (`signoff sim`, rf_stage and quad extracted), the LO leakage at the IF outputs reached 27.3 mV in high gain against the 20 mV limit, and 36.4 mV in the first circuit. The kit draws the area of every npn13G2 with a 10 % sigma whatever its Nx, so the Q2 and Q3 mirror split the two tails by 22 % in one sample of the first circuit (394 against 481 uA at the operating point), and the quad commutates that difference to the LO frequency. The high-gain IF stage passed 3.9 GHz at nearly its full transimpedance, because the Cherry-Hooper loop keeps it wide. The high-gain feedback capacitors were raised from 20 fF to about 100 fF (8 um square), which puts a pole near 1.8 GHz with RFH. The worst sample fell to 15.1 mV, and the 500 MHz droop grew from 0.13 to 0.41 dB at typ. A 10 um square gave 11.2 mV for a 0.74 dB droop.

## Layout: notch, tail balance and via areas

While the RF stage was drawn, the kit's KLayout deck flagged M1.b at a 0.175 um notch between Q2's widened base strip and its diode strap, and the two shapes were joined. A VB1 Metal1 bus run 0.2 um from Q4's collector gave TAILN 2.4 fF to VB1 against 0.7 fF on TAILP, so VB1 moved to a Metal2 bus under the resistors and the tails came out at 3.7 and 3.8 fF. In the quad, the first stacked collector vias had 0.3 um square pads, under the 0.144 um2 area of M2.d and M3.d, and now have 0.4 um pads. Magic places cuts on a fixed grid, so every via area is drawn at least 0.8 um wide (1.5 um for TopVia1).

## Layout: a quad short at Nx = 4

In a scratch copy with the quad at Nx = 4, the collector risers, placed from each device's centre, landed on the fixed tail stubs and shorted XN to TAILP. signoff's extraction of that layout ran for over 15 minutes of CPU with no output, while Magic alone warned that the ports XN and TAILP were shorted. The risers are now placed from the array's centre line, at 2.6 and 3.4 um, so they stay clear of the stubs for any Nx.


## Model low-gain IIP3 above the transistors

The first model bench took the IF stage's B3 from if_tia driven by two pure IF tones of current. At typ (`signoff sim ... model`) the model gave a low-gain IIP3 of +0.37 dBm against -0.70 dBm for the whole mixer on transistors, 1.07 dB high, while its conversion gain was within 0.25 dB. In scratch runs at -35 dBm per tone the quad's output current held 73.9 dBc of IM3 whether X was held or loaded by the real if_tia, so G1 and G3 were sound. The IF stage gave -81.0 dBc with pure tones but -69.2 dBc when driven with the quad's own recorded current, against -68.6 dBc for the whole mixer. X does not shunt the LO-harmonic part of the quad's current, and the IF stage's third order under that drive is 2.8 dB larger in high gain and 4.6 dB larger in low gain. The bench now plays the recorded current of each front-end level back into if_tia and fits B3 to what remains after the linear passage of the front end's own IM3. The model then gives -0.47 dBm at typ, 0.23 dB above the transistors, and -4.91 dBm in high gain against -4.91 dBm on transistors.

## Model bench without a figure under the tail-width fault

In the first CI run of the model bench (commit 03ce916) the planted fault if_tail_width gave -14.1 dBm at typ and -13.3 dBm at slow_cold, but at fast_hot the bench stopped, because the starved IF stage's low-gain response stayed within 3 dB of its 10 MHz value up to the end of the 20 GHz sweep. The fault was therefore not counted as caught. A rerun of that deck showed 8.8 dB of peaking at 5.5 GHz and the -3 dB point at 35 GHz. The IF stage's AC sweep now runs to 200 GHz, the range of the loop bench, and the same fault gives -17.4 dBm at fast_hot, first in `signoff sim ... model --corner fast_hot` on a patched copy and then in the CI run on commit 44da848. The healthy IF stage's poles lie at 1.5 to 3.8 GHz. With the longer sweep F_IF_HG at typ moved from 1.686808 to 1.686791 GHz and no figure of a row changed.

## Q1 and Q4 over 1.5 V while IREF is late

In the power-up bench (`signoff sim signoff/micromixer.toml powerup --corner C --samples 0 --at vdd=2.25,2.75`, VDD ramped in 1 us and IREF 1 us later) on the circuit of commit d969b66, Q1 reached 2.17 V at typ and 2.5 V, and before IREF arrived 1.70 and 2.20 V at slow_cold and 1.94 and 2.44 V at fast_hot at the two supply ends, with Q4 about 0.1 V under Q1. With no IREF nothing conducts: VB1 stays at 20 to 30 mV in the transient (an operating point had suggested 0.56 to 0.83 V), and the tails float up under quad bases held at VDD. A floor of 4 to 12 uA from VDD through R4 and the switch M7 into the reference diode, 0.1 to 0.25 of the normal bias, brings the settled state without IREF to 1.33 V or less, and M8 with R5 turns M7 off once the reference passes 17 to 27 uA. With the floor alone the largest Vce was still 1.47 to 1.94 V, reached during the VDD ramp, because the floor needs about 0.4 us to charge the 3 pF on NB and then the 4 pF on VB1 while VBQ and the tails follow VDD at once. The follower M9, whose gate shares M7's, lifts VB1 with VDD during the ramp. The largest Vce is now 0.96 to 1.34 V over the three corners and both supply ends, and once IREF is present the change draws only R5's 4.6 uA at typ (21.376 mW in the conversion bench at typ against 21.365 mW without it).

## Power-up bench operating point at fast_hot

In the first power-up runs at fast_hot, the operating point at t = 0, with every source at zero, sent the npn13G2 self-heating limiter a NaN ("The temperature limiting function received NaN") and needed dynamic gmin stepping before the transient began. The bench now starts its transient with uic from the all-zero state, which is the true state before the ramp. The figures did not move.

## Model fold-back under a large tone

The model of commit 44da848 applied G1·v + G3·v³ and R_T·(i + B3·i³) as plain cubes. With G3 and B3 negative, a single tone through it in high gain gave 0.448 V of IF at -10 dBm, a peak of 0.472 V at -8 dBm and 0.397 V at -4 dBm (a -1.15 dB step), and 32 mV at +2 dBm with the phase turned by 180 deg. In low gain the -2 to 0 dBm step was -2.0 dB. Each cube now becomes a tanh with the same first- and third-order terms, an expansive cube is held at the turn that its block run shows, and the IF output is clipped at a level taken from a block run of if_tia. The model's testbench sweeps one tone from -30 to +6 dBm in each mode, and its least step is +0.002 dB in high gain and +0.019 dB in low gain at slow_cold, the least of the three corners (`signoff sim ... model` at each corner), with the phase within 0.05 deg.

## Model clipped at the IF stage's waveform peak

The first IF clip was the largest magnitude of if_tia's output under a large 100 MHz tone (the if_swing deck, in a scratch run at typ): 383 mV in high gain and 226 mV in low gain. An equation-level copy of the model with that clip gave -8.24 dB of high-gain compression at -4 dBm, against -9.45 dB for the whole mixer in the compression_hg bench at typ, 1.21 dB apart where the row allows 1 dB. The IF stage's waveform turns back past its peak, so its largest tone is 454 mV, while a hard clip at 383 mV carries 4/π of that (488 mV) when overdriven. V_CLIP is now π/4 of the largest tone, 358 mV at typ, and the difference at -4 dBm is 0.68 dB in `signoff sim ... model --corner typ`.

## IF stage playback from a table

The PWL sources that played the quad's recorded current into if_tia held 65000 points each and put a breakpoint every 2 ps, so each playback took 168 to 226 s and the four of them set the model bench's length (7 min 25 s at typ). An XSPICE filesource plays the same table in 24 s at a 2 ps step, but B3 in low gain at -35 dBm then read 2.8 dB high, and 1.1 dB low at a 1 ps step, against the PWL run (scratch runs at typ on the recording of the model bench). A 0.5 ps step gives 0.29 dB against the PWL in 86 s, and the bench now uses it. B3 moved from -2.293e5 to -2.282e5 in high gain and from -4.432e4 to -4.439e4 in low gain at typ, and the bench takes 5 min 38 s at typ (`signoff sim ... model --corner typ`).

## Model P1dB in high gain

The plan asks for the model's input P1dB within 1 dB of the transistors'. In high gain the model gives -13.85 dBm at typ, -13.87 dBm at slow_cold and -13.66 dBm at fast_hot (`signoff sim ... model` at each corner), against -14.94, -15.09 and -14.57 dBm in the compression_hg bench of the CI run on commit 44da848, so it misses by 1.09 and 1.22 dB at typ and slow_cold. Low gain is within 0.24 to 0.62 dB. Both nonlinearities keep the fitted third order, and the transistors compress faster than a tanh between -18 and -12 dBm: the front end block alone matches the tanh within 0.05 dB at -10 dBm, but the IF stage alone under a 1 mA tone loses 1.7 dB where the tanh of its B3 loses 1.3 dB. The compression rows at -10 and -4 dBm hold within 0.68 dB. No row holds the P1dB, and the model bench prints it.

## IF loop gain of 1.7

The loop bench gave a loop gain at 1 MHz of 1.68 in high gain and 1.62 in low gain at typ (`signoff sim signoff/micromixer.toml loop --corner typ`, commit d969b66), because RL1 (365 ohm) shunted X and the switched 380 ohm shunt lay across X in low gain. In scratch copies of the netlist with RL1 replaced by an ideal current and an ideal resistor Rx, the high-gain loop gain at fast_hot was 4.6 with Rx = 5 kohm and only 5.5 with Rx = 1 Mohm, since rpi, re and rb of the Nx = 6 pair stay in the loop. Two Nx = 10 devices per side raised the ceiling to 6.6. X now takes the quad current from hv pMOS current sources under a common-mode loop, and the loop bench gives 5.8 to 9.3 in high gain and 6.3 to 9.8 in low gain over the three corners, with a divider of 0.87 to 0.96.

## Low-gain fold-back with a high-impedance X

With the current sources in place and no shunt, the compression_lg bench at typ gave a least step of -1.78 dB: once the pair runs out of tail current, X moves freely and the feedback current pulls the cut-off side of Y back. In single-tone scratch runs at typ, anti-parallel npn diodes across X changed nothing, because the differential X swing stayed under 0.6 V while X fell in common mode, and a pMOS booster into each X, driven from a detector pair, was too slow to act within the IF cycle. An ideal clamp across X needed a threshold of 0.3 V or less, which no device on this kit gives without a bias above VDD. Limiting the current of the feedback branches works: with a tanh limit of 0.6 to 0.9 mA in the low-gain branch the steps stayed above -0.4 dB, and with the stronger common-mode loop the high-gain branch needed a limit as well (-0.85 dB at typ without it). MLL and MLH, pMOS in series with each branch, saturate at 0.9 and 0.6 mA from the replica MREP. compression_lg now gives least steps of -0.18, -0.41 and +0.17 dB at typ, slow_cold and fast_hot.

## Limit gate on the low-gain switch

A first circuit used the low-gain switch as its own limit, with its gate taken to the replica voltage VG in low gain. In the headroom bench at slow_cold (`signoff sim ... headroom --corner slow_cold`) the switch gate charge pulled VG up by 0.35 V at every GAIN edge, which recovered only at the replica's 40 uA, and the quad's largest Vbc in low gain reached 0.88 V. The switch is again a plain switch with its gate on the slowed GAIN buffer, and the limits MLL and MLH have static gates on VG. The low-gain Vbc is now 0.27 to 0.30 V.

## Common-mode loop gain and the divider

The first common-mode loop, nMOS pairs of 5 um at 30 uA into a pMOS diode, had a loop gain of only 1.4 in high gain and 0.45 in low gain at fast_hot, since the pair ran in strong inversion, and the loop bench could give no phase margin in low gain. A partly starved diode raised the gain but left X 25 mV under Y, so MLL carried DC current, gained a transconductance, and the divider read 1.1 to 1.4 in low gain. A pair of 20 um at 20 uA each with a pMOS mirror load drives PG from its output resistance, with Y as the reference, and X sits within 1 mV of Y. The sense node XC, 50 kohm against the gate of MCX, then put a pole near 20 MHz and a common-mode margin of 35 deg at slow_cold; 50 fF across each sense resistor (CCX, CCY) gives 67 to 85 deg.

## Q1 headroom under a high-gain overload

With R_F at 900 ohm the current sources let X swing freely once the high-gain loop runs out of tail current at -10 dBm, the quad saturated (Vbc 0.82 V) and dragged its tails down, and the headroom bench gave Q1 a least Vce of 0.283 V at slow_cold and -20 C against the 0.3 V row. R_F of 600 ohm (RFH with MLH) raises the IF current that the loop holds from 0.47 to 0.66 mA, and Q1's least Vce is 0.339 V there, at a cost of 3 dB of high gain (15.8 dB at typ, 14.8 dB at fast_hot).

## Q5 and Q6 over 1.5 V under a 0 dBm tone

The headroom bench gave Q5 and Q6 a largest Vce of 1.87 to 2.37 V at 0 dBm in high gain over the three corners (`signoff sim signoff/micromixer.toml headroom`, commit eba9c26). The class-AB rise of the quad's DC current pulls both X nodes down, and the common-mode loop slews PG at 40 uA into the gates of two 1000 um sources. Q5 and Q6 follow X down while Y stays near VDD, and the peak comes within 8 ns of the tone's start. Scratch copies of the headroom deck with if_tia changed (typ at -20 C and 2.75 V and at 85 C, slow_cold at -20 C and 2.75 V) tried four fixes. An npn catcher that held the pair's emitter 0.32 V under its level at rest met the row (1.31, 1.15 and 1.36 V), but once it conducted it took the pair's tail, and the high-gain IF amplitude fell to 1.2 mV at 0 dBm. The same catcher feeding X through a pMOS mirror did little, because the hv pMOS gives only 1 mA from 100 um at 1.1 V of Vsg. A Schottky diode from Y to X (schottky_nbl1, 40 units) met the row and the quad's Vbc, but its current, drawn through RL2, pulled the cut-off side of Y back, so the high-gain least step fell to -4.2 dB (-4.4 dB with 150 ohm in series). npn diodes from VDD to X feed X from the supply, not from Y, and kept compression monotonic, but gave 1.49 to 1.52 V. The fix that holds is a faster common-mode loop. MLP and MLN at 500/0.5 um have a quarter of the gate area, the loop follows the class-AB rise within a few ns, and with the npn clamps (two Nx = 10 per side) the headroom bench gives 1.31, 1.35 and 1.28 V at typ, slow_cold and fast_hot (commit ba5b5a5). The loop bench gives a common-mode margin of 62 to 63 deg, against 67 to 76 deg before.

## Quad Vbc under a high-gain overload

The headroom bench gave the quad's largest Vbc in high gain at -10 dBm as 0.63 to 0.70 V over the three corners and both temperatures, over the plan's 0.5 V, against 0.46 V with RL1 at X (commit eba9c26). The scratch runs above show that the excess is the common-mode dip of X while the common-mode loop slews, not the differential swing. Anti-parallel Schottky diodes across X lowered it only from 0.63 to 0.61 V, and a 10 uA common-mode tail (tried for the recovery row below) raised it to 0.82 V. With the quarter-area sources and the 40 uA tail the headroom bench gives 0.46, 0.48 and 0.44 V at typ, slow_cold and fast_hot (commit ba5b5a5).

## Low-gain recovery after a 0 dBm burst

The recovery bench at typ gave a low gain still 1.04 dB short 100 ns after the step from 0 dBm (commit eba9c26). During the burst PG moved 70 mV to feed the class-AB rise. Afterwards X sat 40 mV above Y while the loop slewed back, so MLL and MLH carried DC current and the low-gain feedback resistance changed. The limit replica VG was also kicked 0.13 V through the gates of the limits, but holding it with a large capacitor in a scratch run left the gain further off. A 10 uA common-mode tail met the row in a scratch run but raised the quad's Vbc, as above. The quarter-area sources settle the low gain in 31.5, 24.5 and 41.5 ns at typ, slow_cold and fast_hot, and the high gain in 19.5, 15 and 24.5 ns (commit ba5b5a5).

## Q5 and Q6 over 1.5 V at power-up

The power-up bench gave Q5 and Q6 2.0 to 2.3 V while IREF was late (commit eba9c26). With no current in the common-mode loop, PG rides VDD and MLP and MLN are off, so the quad pulls X down to about 1.2 V while Y sits at VDD. The npn clamps from VDD to X hold X within about 0.9 V of VDD, and the bench gives 1.35, 1.48 and 1.34 V at typ, slow_cold and fast_hot, at 2.75 V (commit ba5b5a5).

## Noise figure from a Schottky's substrate pnp

With the Schottky clamp from Y to X in a scratch netlist, the noise bench gave 14.1 dB at typ against 10.3 dB without it. The kit's schottky_nbl1 holds a parasitic pnp to the substrate, whose flicker term (af = 0.53) follows its DC base current, and ngspice's gmin of 1 pS across the reverse-biased cathode junction (2.2 V) makes that current 2 pA. With gmin at 1e-18 S the figure was 10.28 dB. The clamp was dropped for its fold-back, so no bench changes gmin.

## Playback fit with a residual in quadrature

With the current sources at X, the model bench stopped at typ in CI (commit eba9c26): in the high-gain playback at -30 dBm the lower IM3 residual lay 88 deg off the phase of the input's cube, so the fit could not give B3 a sign. The IF stage's two products are now unequal, the lower about four times the upper at -35 dBm, which points to a nonlinearity with memory. The fit now sets B3 for such a product so that the output's IM3 magnitude comes back on top of the passed IM3, with the passed IM3's sign, and stops only when that sign is undecided too. The model bench prints a note when it matches a product this way.

With the quarter-area sources the low-gain playback failed at every corner instead (`signoff sim ... model`, commit ba5b5a5): one sideband's residual lay 67 to 73 deg off the cube's phase and lifted its product, while the other lay within 45 deg and lowered its own, so the two gave B3 opposite signs. The mean of the two magnitude matches changed sign between -35 and -30 dBm at fast_hot. Such a level now takes the larger product's magnitude match for both products, as the transistors' low-gain IIP3 is taken from the larger product.

At slow_cold the same run stopped on the IF stage's pure-tone comparison (the low-gain IM3 on pure tones lay 79 deg off the linear path's phase). That figure gated nothing and fed no parameter, so the pure-tone runs have left the model bench, which also shortens CI.

## Quad Vbc at a tone's onset and after the GAIN edge

Once the headroom bench took its figures over the whole record from the tone's onset, the quad's largest Vbc was 0.709 V at slow_cold and -20 C in the first nanosecond and 0.638 V after the GAIN edge back to high gain, against 0.476 V in settled high gain (`signoff sim signoff/micromixer.toml headroom --corner slow_cold --samples 0`, commit 7e9ba0d). A scratch copy of the deck that logged X, Y, PG and the device currents showed XN falling 0.40 V within 1.3 ns of the onset while XP rose 0.03 V, so the mean of X fell 0.17 V under Y. Two causes add up there. The high-gain limit MLHN has its source at FHN, an RFH drop under YN, so at slow_cold it held 0.38 mA in place of 0.6 mA, and the rest of the falling side's IF current landed on the high-impedance X. The onset also steps the class-AB current of the quad by about 0.13 mA a side within a nanosecond, far sooner than the common-mode loop answers. Speed alone did not help: the common-mode amplifier at 4 and 16 times its current gave 0.698 and 0.706 V.

Scratch copies of the if_tia netlist, each run at slow_cold and -20 C, gave these figures. MLH at three times its width gave 0.451 V, but its channel took 1.7 dB off the high gain and put 1.6 pF more on X. The limiter moved to the Y side of RFH gave 0.567 V, because the swing became symmetric but no smaller. MLH at 100 um on a gate 0.6 V under VG, with RFH at 475 ohm so that RF stays 600 ohm, gave 0.566 V, and the rest was the class-AB step. Capacitors of 200, 300 and 400 fF from each X to PG, which move the sources with the mean of X at once, then gave 0.509, 0.499 and 0.493 V, and the common-mode amplifier at twice its current 0.485 V. That is the present circuit, for which `signoff sim` at typ, slow_cold and fast_hot gives these figures. The headroom bench gives 0.466 to 0.485 V over the three corners at -20 and 85 C, the mean of X dips 42 mV under Y at the onset in place of 164 mV, and Q1's least Vce stays at 0.343 V. The recovery bench gives 7 to 16 ns in high gain and 20.5 to 31 ns in low gain, the power-up bench 1.48 V at worst, and the noise figure is unchanged (9.89 to 10.81 dB).

## High-gain IF droop from a single pole

The high-gain IF gain at 500 MHz stood 0.57 to 0.73 dB under its 50 MHz value over the three corners and 0.96 dB at the crossing ss_hot_low (commit 7e9ba0d), against the 0.5 dB of the droop row. A fit of the loop bench's return ratio at typ gave one pole at 100 MHz and no second pole below 20 GHz: the 54 fF across RF put a zero at 4.9 GHz that cancelled the Y pole, so the loop had 96 deg of margin and the response fell like a single pole. While sizing, an AC run of the whole mixer at rest, driven by a differential current into X, stood in for the conversion bench, whose droop it reads 0.07 to 0.12 dB smaller. With the 54 fF kept, a capacitor from each Y to VDD of 0.2, 0.4, 0.6 and 1 pF gave -0.55, -0.45, -0.35 and -0.16 dB at typ, but -0.34 dB at fast_hot and about -0.5 dB at ss_hot_low. The loop's gain-bandwidth is drop/Vt over (RF + RY) CX, so it falls as 1/T and with wcs resistors, and ss_hot_low droops most. Without the capacitor across RF and with 1 pF at each Y, the conversion bench gives -0.22 to +0.27 dB at the three corners and the loop fits 94 MHz and 1.40 GHz at typ, a ratio of 15.

## Loop gain under 5 at the crossing ss_res_bcs_hot

The loop bench gave a high-gain loop gain of 4.68 at the crossing ss_res_bcs_hot (`signoff sim crossings/crossings.toml loop --corner ss_res_bcs_hot --samples 0`, commit 7e9ba0d) and 4.64 after the onset fix, with a divider of 0.74. The same AC run that measured the X capacitance put 455 uS at X there, 329 uS of it from MLP, which has only 0.22 V of Vsd with bcs resistors and runs near the edge of saturation when hot, and 137 uS from the pair's r_pi. A cross-coupled nMOS pair across X, a negative conductance, gave 4.77 at 20 uA and 5.21 at 40 uA, but at slow_cold its divider passed 1, so X alone had a negative resistance and could latch wherever the feedback limits. It was dropped. MLP at 1000/0.5, 1000/0.7, 1500/0.5 and 1200/0.8 um gave 4.98, 5.09, 5.09 and 5.18, but the larger gates slowed the common-mode loop, and the onset Vbc rose to 0.501 and 0.508 V at slow_cold for the 0.7 and 0.8 um ones. MLP at 1000/0.5 um with a third Nx=10 device on each side of the pair gave 5.17 and 0.480 V, and that is the circuit now. The noise figure rose by 0.35 dB to 10.26 to 11.16 dB, since MLP's noise current grows with its gm.

## Quad Vbc after leaning X

To make room for the X wiring, MLH was taken to 60 um (RF 660 ohm) and CCX and CCY to 25 fF. The headroom bench then gave a quad Vbc of 0.490 to 0.508 V over the corners at -20 and 85 C, the worst at fast_hot and -20 C, at 15.7 ns, while the common-mode loop still settled the onset. At fast_hot and -20 C, MLH at 100 um with RFH at 475 ohm gave 0.488 V, 150 um 0.477 V, and 100 um with the 50 fF sense capacitors 0.482 V, which is the circuit now: the headroom bench gives 0.470 to 0.487 V.

## Low-gain fold-back with the raised high-gain limit

The compression_lg bench gave a least step of -1.02 dB at slow_cold from -4 to -2 dBm (`signoff sim signoff/micromixer.toml compression_lg --corner slow_cold --samples 0`), and -0.91 dB at typ, against -0.64 dB at slow_cold at commit 7e9ba0d, in a short scratch copy of the bench from -10 to 0 dBm. The onset fix had already taken it to -0.81 dB. In low gain the high-gain branch stays in parallel with the low-gain one, and its limit, raised to about 2 mA for the quad's Vbc, no longer held the feedback current once the pair ran out of tail. MLL at 0.68 mA in place of 0.9 mA did not help (-1.04 dB). An nMOS switch (MVS) that shorts RVG in low gain puts MLH's gate back on VG there and gives -0.88 dB at slow_cold and -0.72 dB at typ. CVGH is now 0.2 pF so that VGH falls back within a few ns of GAIN going high, and the quad's largest Vbc after that edge is 0.486 V at slow_cold and -20 C.

## IF offset sigma over 6 mV

The IF offset had 8.25 mV sigma over 300 samples at typ (commit e236730), against a goal of 6 mV. A ranking by mismatch group in a scratch offset deck (seeds 1 to 30, high gain, typ) gave 5.0 mV from the quad, 4.0 mV from the followers Q7 and Q8, 3.7 mV from the X sources and 2.1 mV from the input pair, and under 0.15 mV from every other group. Each follower is now three Nx=2 instances, which gives 2.0 mV. MLP and MLN at 1000/0.7 um, for about 30 % less from the sources, took the quad's Vbc at the onset to 0.498 V at fast_hot and 0.501 V at slow_cold, both at -20 C, with the common-mode amplifier at four times its current, and were dropped. The deck then gave 7.8 mV sigma, with the quad, the sources and the pair alone summing to 6.6 mV. The third attempt split each quad device into two units (design review, The IF offset), which gives 6.04 mV in the deck and 7.15 mV sigma over the 300 samples of `make mismatch` at typ (commit 17540ac), so the 6 mV goal stays out of reach, with the limit 3.5 sigma away. Each quad device is now two Nx=2 units (commit 6971c2b), and the deck gives 2.9 mV for the quad and 6.0 mV in all.

## Model bench stops on the low-gain playback

On the present IF stage the model bench stopped at typ (`signoff sim signoff/micromixer.toml model --corner typ --samples 0`, commit 83462bd): in the low-gain playback at -30 dBm the two IM3 residuals had opposite signs, so the fit gave B3 no sign and no model row was measured. On the circuit of commit 24f252d the same bench met every model row. The fit's sign checks were first relaxed for residuals under a tenth of the passed IM3 (commit bfdec6f), but the run that seemed to confirm it used netlists that `make netlist` had not rebuilt since the merge, so it simulated the earlier IF stage. Run on the present netlists, the bench stopped no more, but two model rows missed (the next two notes), and the fit was replaced.

## Model low-gain compression with an expansive IF stage

With the present IF stage the low-gain B3 is positive at typ and slow_cold, and the model's compression at -4 dBm stood 1.51 dB (typ) and 1.17 dB (slow_cold) beyond the transistors', against 1 dB (`signoff sim signoff/micromixer.toml model --corner C --samples 0`, commit c412336 with the quad at Nx=1). The model held an expansive IF stage's current at I_TURN, the point of highest gain, about 1.2 mA, so its output stopped at R_T·I_TURN, 161 mV at typ, under V_CLIP (189 mV). The stage's output still rises beyond that point. The model now carries the IF stage on at the turn's gain up to the clip. Its testbench on the same parameters then gives errors of -0.50 and -0.56 dB. The front end still holds its value beyond its own turn, but it is compressive at every corner. With the fit of the next note the low-gain B3 is negative at every corner, so the present parameters do not use this branch.

## Model low-gain IIP3 above the transistors' at slow_cold

The same runs gave a model low-gain IIP3 1.70 dB above the transistors' at slow_cold (2.94 against 1.24 dBm), against at most 1 dB. The figure was 1.74 dB with the quad of commit cdd6a55 and 1.70 dB with the quad's dummy row layout, so the quad is not its cause. A scratch script on the run's playback data showed the cause. The front end's own IM3 lies 32 deg off the cube's phase. The IF stage's residual lay 37 deg off the cube on the lower product and on it on the upper, so the real-part fit gave B3 = +2.8e4. The model has no memory, so it added that B3 to the real part of the front end's IM3 and lowered the IM3 by 6 dB, while the transistors' larger product (the lower) lay only 0.5 dB under the passed IM3. The fit now takes, at each level, the larger output product and sets B3 so that the model's IM3, the real part of the passed IM3 plus B3, has that product's magnitude (tcltest cases in tests/model.test). The model's testbench on the refitted parameters gave IIP3 errors of -0.53, -0.69 and -0.36 dB at typ, slow_cold and fast_hot, so the model now lies under the transistors, and the compression errors stay within 0.65 dB.

## Quad units of Nx=2 loaded the tails

Splitting each quad device into two Nx=2 units for the offset (commit 6971c2b) left every row of its checks met, but the model bench's low-gain IIP3 on transistors fell to 0.17 dBm at slow_cold, against 1.24 dBm with two Nx=1 units, which have the emitter area of the old single Nx=2 device. The units are now Nx=1. The ring of 16 dummies also made the quad 24 of the 48 npn13G2 devices that every whole-mixer deck simulates, and `make signoff` took 24 min 46 s. Every dummy is a device in the extraction. The dummies are now one row above and one below the core, four in all, so that every unit has a device above and below it and a free outer side, and the quad's extraction holds 12 devices.

## Operating point fails in fast_hot mismatch samples

`make mismatch` on commit 17540ac (the circuit of commit 13c3623) ran 300 samples at typ and 100 at fast_hot. Every typ sample met every row, but at fast_hot 13 samples (seeds 1, 8, 10, 50, 54, 63, 67, 73, 74, 77, 78, 89 and 98) stopped in the operating point: gmin stepping and source stepping failed, every node read NaN, and ngspice named xqr1 in bias. signoff gave the three hot rows no figure, and scripts/mismatch.tcl refused to write doc/mismatch.md without them, so doc/mismatch.md still describes commit e236730. Seed 1 in a scratch deck failed the same way with itl1=1000, with more gmin and source steps, with gear, rshunt=1e10, gmin=1e-10, noopiter or tighter tolerances, and converged (IF common mode 1.76 V, 9 mA from VDD) as soon as mismatch was turned off in any one device group, HBTs, hv MOS or resistors. A .nodeset of all 188 nodes, taken from the same deck's operating point with HBT mismatch off, let seed 1 converge (IF common mode 1.76 V, 8.9 mA from VDD), so the fault lies in the solver's start and a bench that seeds its operating point should mend it. It is not mended yet, and the hot rows are listed in signoff/pending. A scratch parse of the 90 fast_hot logs that print all three figures gives an IF offset of 7.8 mV sigma and 18.8 mV at worst.

## Model testbench under Verilator

The first Verilator build of model/micromixer_tb.sv (Verilator 5.032, `verilator --binary --timing`, scratch runs on the committed package) ran to its end with 43 failures and no IF tone at all. Each cause was then shown in a testbench of its own:

- The sources loop set the tone amplitudes to zero at time 0, while the tone process set them at the same time. Icarus ran the loop first, Verilator the other way. The amplitudes now start at zero where they are declared.
- `$realtime * 1.0e-12` gave whole picoseconds inside the expression, so each source sat near a zero crossing of its own. The loop now takes the time from its step count.
- Verilator 5.046 did not compile the fork of the three measuring processes (its C++ named an undeclared `__Vfork_1__sync`), and it unrolled the FFT into 86 MB of C++ that took 2.1 min to build on four jobs. The processes are now initial blocks of their own that the report waits for, and `make model` passes `--unroll-count 1`, which builds in about 10 s.

With these fixed, both simulators gave the same conversion gain, IIP3 and sweep to the last printed digit, but Verilator gave noise figures of 3.07 and 5.25 dB against 9.25 and 13.33 dB in Icarus. Verilator ignores the seed argument of `$random`. In model/micromixer_seed_tb.sv seeds 1 and 2 then gave the same output at 14578 of 20000 steps. The model now draws its noise from a 32-bit xorshift of its own started from NOISE_SEED, and both simulators give 9.332 and 13.106 dB (`make model`). No row uses the model's noise.

## Netlists without .subckt when make runs with no PWD

`env -i PATH=$PATH HOME=$(mktemp -d) PDK_ROOT=/opt/pdk make sim BENCH=s11` on a fresh copy stopped at `build/netlist/bias.spice: no .subckt bias`, with the Makefile's relative paths and again with every path absolute. The kit's xschemrc sets its netlist folder from `$env(PWD)`, which fails when PWD is unset, and the project's xschemrc sources it before `set top_is_subckt 1`, so that setting is never read. The Makefile now starts xschem with `PWD=$(CURDIR)` as well as absolute paths, and the same command netlists every cell.

## Noise bench without the quad's device names

With each quad device split into two Nx=2 units, the noise bench stopped at typ with "no such device or model name q.xfront.xquad.xqa.qnpn13g2" (`signoff sim` of scratch configurations with the split quad's schematic). The units are XQA1 to XQD2 in the schematic and X0 to X23 in the extraction, where netgen merges parallel devices and signoff keeps no schematic name, so no device name serves both views and the bench's tail split could not be read on the quad. The bench now reads it on a replica pair of its own, one Nx=2 unit a side with its bases copied from the quad's bases and a quarter of the quad's current in its emitters. On the unsplit quad's schematic (the quad netlist of commit cdd6a55, `signoff sim` of the noise bench at typ) the replica gives 2.54e6:1 where the quad's own devices gave 2.11e6:1 at twice the replica's current, and the noise figure is unchanged at 10.67 dB. On the extracted split quad (commit 6971c2b) the split is 2.56e6:1.
