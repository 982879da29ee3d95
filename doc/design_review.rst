Design review
=============

The plan was reviewed before the first circuit by hand calculation against the specification and the locked rows. A second review added cases S1 and S2, a review of the corner, layout and model plan added R10 to R14, and simulations of the first circuit added R15 and R16. Each case below is closed in the circuit, its layout or its bench, or is open with the part that will close it. Unless another run is named, figures come from ``.ci/run`` (which runs ``make test``) on a clean clone of commit 44da848, with rf_stage and quad simulated from their extracted layouts (capacitance only) and bias, lo_buffer and if_tia from their schematics. A review of the plan for the IF loop, overload, whole core and I/Q pair added R18 to R27, of which R24, R26 and R27 belong to the blocks not built yet, and a review of the current-fed IF stage added R28 to R33, whose figures come from ``make signoff`` on commit 13c3623 unless another run is named. The figures of R18 to R25 come from ``signoff sim signoff/micromixer.toml BENCH --corner CORNER --samples 0`` of each bench at typ, slow_cold and fast_hot at commit ba5b5a5, on the same views.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - R1
     - Low-gain conversion gain at fast_hot fell under 0 dB, because the budget took R_T = R_F·T/(1+T) and left out the current fed forward through R_F, re, the follower into 500 ohm and Rin above 50 ohm.
     - blocker
     - The feedback is sized from the exact closed-loop expression, written in the if_tia schematic. Low gain is 3.0 dB at typ, 4.5 dB at slow_cold and 1.2 dB at fast_hot.
     - conversion bench, row cg_lg at every corner, and the passives crossings ss_res_bcs_hot (1.0 dB, the least) and ff_res_wcs_cold (4.8 dB, the most) in ``make crossings``
   * - R2
     - Q7 reached 1.56 V at slow_cold under a -10 dBm tone in high gain, when Q6 cuts off and the whole tail runs through RL2.
     - blocker
     - RL2 drops 0.25 V at its 1.6 mA share of the 3.2 mA tail. The largest Vce is 1.35 V (slow_cold, -20 C) and 1.37 V at the crossing ss_cold_high.
     - headroom bench, row vce_max, -20 and 85 C at every corner
   * - R3
     - A fast GAIN edge kicks Y through the switch's channel charge and takes Q7 over 1.5 V.
     - major
     - A 6.4 kohm rppd in series with each switch gate gives 4.2 to 4.9 ns edges and a Y common-mode kick of -28 to +38 mV, in scratch transients of the first if_tia alone. The low-gain shunt's gate has its own 6.4 kohm.
     - headroom bench toggles GAIN both ways inside its window with the -10 dBm tone on, row vce_max
   * - R4
     - The noise bench could not hold the quad in one state, so the held gain was zero.
     - major
     - lo_buffer brings the quad-base bias ends out as BQP and BQN. The noise bench holds them at VBQ ± 0.2 V, prints the tail split (1.8e5:1 or more) and gives no figure under 99:1.
     - noise bench, row nf_hg at every corner (8.9 to 10.0 dB). With ±0.05 V (a scratch copy of the first circuit) the split was 31:1 and the row was not measured.
   * - R5
     - A quarter-size replica does not exist, and an Nx = 1 replica at half the density set I0 to 0.22 mA.
     - major
     - The replica is two Nx = 1 diodes at I0/4 with 4× the emitter resistors, at the density of Q1 and Q2. I0 is 581 to 622 uA over the corners.
     - headroom bench printing i0_ua at every corner and temperature, and rows s11 and cg_hg
   * - R6
     - High gain is the binding phase-margin case, and a switch on the Y side adds a pole.
     - major
     - About 100 fF across R_FH (raised from 20 fF, see the LO leakage below), 38 fF across R_FL, the switch on the X side. The loop gain at 1 MHz is 1.4 to 1.9 in both modes, so the margin is 127 deg or more.
     - loop bench (Tian's method on the real netlist with the quad and IF load in place), rows pm_hg and pm_lg at every corner, and the cold crossing ff_res_wcs_cold (123 deg, the least)
   * - R7
     - The model needs a measured switching factor, since 2/π·0.9 misreads the transistors by up to 0.9 dB.
     - minor
     - The model bench measures K_LO at each corner with a -40 dBm tone through bias, rf_stage, lo_buffer and the extracted quad, the LO running and X held at the IF stage's input level. It gives 0.966 to 0.981, as the quad configuration's switching bench does, and the model's conversion gain is 0.18 to 0.25 dB under the transistors'.
     - model bench, rows model_cg_hg and model_cg_lg at every corner; row k_lo of signoff/quad.toml
   * - R8
     - High-gain margin was under 1 dB at the hot crossing.
     - minor
     - R_FH is 900 ohm and Q5 to Q8 are Nx = 6. High gain is 14.3 dB at fast_hot and 13.3 dB at the crossing ss_res_bcs_hot.
     - conversion bench, row cg_hg, and ``make crossings``
   * - R9
     - The class-AB mean current rises under a -10 dBm tone, so X falls and the quad's Vbc grows.
     - minor
     - RL1 drops 0.22 V, the LO reaches the quad at 0.7 of the port swing, and the low-gain shunt holds X. The largest Vbc is 0.46 V in high gain and 0.35 V in low gain (slow_cold, -20 C), under the 0.5 V rule. The first circuit gave 0.76 and 0.57 V.
     - headroom bench, printed figures quad_vbc_hg_v, quad_vbc_lg_v, x_common_*, y_common_*
   * - S1
     - The 4 pF DC block leaves the RF node open at the 10 MHz tone spacing, so Q1's second-order current mixes back and the RF stage alone misses -5 dBm of IIP3 at slow_cold.
     - major
     - Equal degeneration in the emitters of Q1, Q2 and Q3, now about 50 ohm at I0 = 0.6 mA, with 4× in the replica. The held-quad row that covered it read about 8 dB above the whole mixer (R15) and was removed.
     - two_tone bench, row iip3_lg_transistors at every corner
   * - S2
     - The model's low-gain IIP3 would leave out the IF stage, whose own IIP3 is near +1 dBm referred to the RF input.
     - major
     - Held. The model takes if_tia's signed B3 in each mode from a block run at the corner and applies it after an image filter (R11, R17). The IF stage alone gives +3.2 to +3.5 dBm in low gain and -4.0 to -3.5 dBm in high gain, referred to the RF input.
     - model bench, rows iip3_lg and iip3_lg_model_agreement at every corner
   * - R10
     - Once the quad has its layout key, a fault planted in quad.sch no longer reaches any row.
     - blocker
     - The function fault is a slip in if_tia, which stays schematic: the high-gain feedback resistors taken to the wrong inputs (tests/faults/swapped_feedback.patch). It latches the stage and gives 8.1 dB at typ. The crossed collectors are now the layout fault, a patch to layout/quad.tcl (QC on XP, QD on XN).
     - faults check of signoff/micromixer.toml (function_typ) and of signoff/quad.toml (lvs of the quad), both caught
   * - R11
     - The model would cube the commutated current before any filter and overstate the IF stage's third order by 7.8 dB.
     - major
     - A second-order Butterworth low pass at 1.5 GHz lies ahead of the model's IF cube. In a scratch copy of the model without it, the IF stage's third-order term grew by 2.46 (π²/4 is 2.47). The plan's reason for the filter, that X shunts the quad's LO-harmonic current, holds only in part (R17).
     - model bench, rows iip3_lg and iip3_lg_model_agreement at every corner
   * - R12
     - The passives crossings paired resistors and HBTs at one temperature each, the opposite of the binding cases.
     - major
     - Each passives crossing runs at -20 and 85 C. Every row is met at all eight crossings.
     - ``make crossings``, recorded in doc/crossings.md
   * - R13
     - The drawn blocks' own benches stood ideal sources in for their neighbours.
     - major
     - Each block configuration drives the drawn block from its real neighbours, listed with ``layout = ""``. signoff fails every row of kind analog whose bench holds such a neighbour, so both rows are open as 'tool:' items, and each row's ROW/schematic item, which simulates the extracted block among its neighbours, holds the limit in their place.
     - rows s11_drawn of signoff/rf_stage.toml (-13.5 dB at worst) and k_lo of signoff/quad.toml (0.966 at worst)
   * - R14
     - k_LO had two definitions that differ by π/2.
     - minor
     - One definition, k_LO = (π/2)·I_IF/I_RF, in the switching bench and in the model bench.
     - row k_lo of signoff/quad.toml; tcltest cases in tests/model.test, where an ideal square-wave commutation gives 1.00 and a half-amplitude one 0.50
   * - R15
     - The whole mixer's low-gain IIP3 on transistors was -5.1 dBm at typ and -7.3 dBm at slow_cold, while the held-quad row read +1.1 dBm.
     - blocker
     - The tail capacitance draws a 7.8 GHz current comparable to the tail current, so the commutation follows the tail current, and the IF pair amplifies the quad's sum products into the followers. I0 is 0.6 mA, the LO is tapped at 0.7 of its swing, the IF tail is 3.2 mA and the drawn tails carry about 4 fF in the RF stage and 4 to 5 fF in the quad. The low-gain IIP3 is -0.7 dBm at typ, -1.0 dBm at slow_cold and -0.2 dBm at fast_hot, with IM3 slopes of 2.99 to 3.01.
     - two_tone bench (whole mixer, LO running, -35 and -30 dBm per tone), row iip3_lg_transistors at every corner and at every crossing (-1.2 dBm at ss_res_bcs_cold, the least)
   * - R16
     - In low gain the IF output folded back beyond -10 dBm, to -29 dB of conversion gain at -4 dBm.
     - major
     - A switched 380 ohm shunt across X in low gain and the 3.2 mA tail. The least step is -0.19 dB in low gain and -0.29 dB in high gain. The input P1dB is -9.8 dBm in low gain and -14.9 dBm in high gain at typ.
     - compression_lg and compression_hg benches, rows lg_monotonic and hg_monotonic at every corner
   * - R17
     - With B3 taken from if_tia driven by pure IF tones, the model's low-gain IIP3 read +0.37 dBm at typ against -0.70 dBm on transistors, 1.07 dB high. X does not shunt the LO-harmonic part of the quad's current, and the IF stage's third order under that drive is 2.8 dB larger in high gain and 4.6 dB larger in low gain.
     - major
     - B3 comes from if_tia driven by the quad's own recorded output current at each front-end level, less the linear passage of the front end's own IM3. The model gives -0.47, -0.86 and +0.11 dBm against -0.70, -1.04 and -0.20 dBm on transistors, and -4.91 dBm in high gain at typ against -4.91 dBm on transistors.
     - model bench, own row iip3_lg_model_agreement (within 1 dB, 0.18 to 0.31 dB) at every corner, and tcltest cases of the playback fit in both signs
   * - R18
     - The Cherry-Hooper loop gain was about 2 (1.25 to 2.23 at 1 MHz), not the 1 + gm·R of about 10 that the technique implies, because RL1 shunted X and the low-gain shunt lowered the low-gain loop further.
     - major
     - X takes the quad current from hv pMOS current sources under a common-mode loop of its own (R23), the low-gain shunt is gone, and each feedback branch has a current limit in place of the shunt. The loop gain at 1 MHz is 6.96, 8.64 and 5.30 in high gain and 7.74, 9.49 and 6.05 in low gain at typ, slow_cold and fast_hot, with phase margins of 94 to 102 deg.
     - loop bench, own rows loop_gain_hg and loop_gain_lg (at least 5) beside pm_hg and pm_lg at every corner
   * - R19
     - Device stress was checked only at -10 dBm, while the datasheet described compression up to 0 dBm, where Q5 reached 1.43 V and the quad's Vbc 0.83 V.
     - major
     - The rated input is -10 dBm and the absolute maximum 0 dBm. The headroom bench runs both levels with GAIN toggled both ways at each. Npn clamps from VDD to X and a common-mode loop fast enough to follow the class-AB rise hold every npn13G2's Vce at 0 dBm to 1.35 V at worst, the quad's Vbc at -10 dBm to 0.48 V and Q1's least Vce at -10 dBm to 0.34 V. The recovery bench gives 15 to 24.5 ns in high gain and 24.5 to 41.5 ns in low gain.
     - headroom bench, own rows vce_max_0dbm (at -20 and 85 C and 2.25 and 2.75 V), quad_vbc and vce_q1_min at every corner; recovery bench, own rows recovery_hg and recovery_lg
   * - R20
     - The model folded back and turned its phase by 180 deg where the transistors compress monotonically.
     - major
     - Each nonlinearity of the model is a bounded odd function with the same first- and third-order terms, and the IF output is clipped at the swing of an if_tia block run driven by a large IF current.
     - model bench, own rows model_monotonic_hg and model_monotonic_lg and model_compression at -10 and -4 dBm in each mode at every corner; tcltest cases of the bounded forms; the model's testbench sweep from -30 to +6 dBm
   * - R21
     - The pending items of signoff/quad.toml and signoff/rf_stage.toml were given as tool faults, but signoff documents that a row fails while a cell of its bench has no layout.
     - minor
     - Their reasons in signoff/pending say that lo_buffer, if_tia and bias are not drawn yet. They close when those blocks are drawn.
     - signoff/pending, printed by CI
   * - R22
     - Nothing showed power-up with IREF late, and the 8-sample mismatch rows had thin margins.
     - minor
     - A power-up bench ramps VDD in 1 us and IREF 1 us later, in each mode, with the LO off. ``make mismatch`` runs the conversion bench over 300 samples at typ and writes doc/mismatch.md. On commit e236730 every sample is inside every limit: high-gain gain 15.79 dB mean, 0.21 dB sigma, 15.0 dB worst; IF offset 8.25 mV sigma, -24.76 mV worst; LO leakage 3.75 mV mean, 13.97 mV worst.
     - power-up bench, own rows powerup_vce_max (1.48 V at worst, slow_cold at 2.75 V), powerup_supply_settle and powerup_if_common_settle at every corner; doc/mismatch.md
   * - R23
     - More tail current does not raise the loop gain, since gm5·RL2 is the RL2 drop over Vt whatever the current, and a fixed source at X raises the quad's Vbc under a -10 dBm tone.
     - blocker
     - The current sources at X run under a common-mode loop that senses X against Y. Its phase margin is 62 to 63 deg. The noise figure is 10.3, 9.9 and 10.8 dB, so the 10 dB stretch is lost at typ and fast_hot.
     - loop bench, own row pm_cm at every corner; headroom bench, row quad_vbc
   * - R25
     - With IREF at 0, Q1 and Q4 saw 1.63 to 2.19 V for as long as IREF was late.
     - major
     - The bias block has a start-up path (R4, M7, M8, R5 and M9) that feeds the IREF diode and holds VB1 up while IREF is absent, and turns off once NB rises, at a cost of 4.6 uA. The npn clamps at X hold Q5 and Q6 as well.
     - power-up bench, own row powerup_vce_max at both supply ends at every corner

   * - R28
     - X carried the IF stage's one dominant pole. The loop gain at 1 MHz was 5.30 to 8.64 in high gain with 95 to 98 deg of margin, the high-gain droop at 500 MHz was -0.46 to -0.73 dB against the plan's 0.5 dB, and at the crossings the droop was -0.96 dB at ss_hot_low and the high-gain loop gain 4.68 at ss_res_bcs_hot, with no crossings row on either.
     - major
     - MLH is 100 um on a gate 0.6 V under VG in place of 400 um, the capacitor across RF is gone and 1 pF from each Y to VDD puts the second pole at about 15 times the first (The X node), MLP is 1000/0.5 um and the input pair has a third device a side for the loop gain at ss_res_bcs_hot. The droop is +0.06, +0.28 and -0.22 dB at typ, slow_cold and fast_hot, the gain at IF 1.5 GHz is 7.60 dB under that at 50 MHz at typ, and the high-gain loop gain is 7.59, 9.39 and 5.84. At the eight crossings (``make crossings`` on commit 13c3623, doc/crossings.md) every row is met. The droop is -0.45 dB at worst and the high-gain loop gain 5.17 at least, both at ss_res_bcs_hot, which now droops more than ss_hot_low (-0.33 dB). With 50 fF more on each X the droop is -0.25 dB at fast_hot, -0.39 dB at ss_hot_low and -0.49 dB at ss_res_bcs_hot (The X node), so drawing if_tia must keep its added X wiring at 50 fF or less.
     - conversion bench, own rows if_droop_hg (every corner and the eight crossings) and if_reject_hg (typ); loop bench, own rows loop_gain_hg and loop_gain_lg at every corner and crossing, and |T| at 100 and 500 MHz printed; The X node, below
   * - R29
     - The quad's Vbc row took its largest value only from 10 to 20 ns and from 30 to 45 ns, and over the whole record it reached 0.709 V at slow_cold and -20 C at a tone's onset.
     - major
     - The headroom and overload benches run the LO alone for 10 ns, then the tone, and take every figure over the whole record from the onset through both GAIN edges. The mend is at the cause, X's common-mode dip at the onset (doc/failures.md, "Quad Vbc at a tone's onset and after the GAIN edge"): MLH limits at about 2 mA on its lower gate, 0.4 pF from each X to PG moves the sources with the mean of X at once, and the common-mode amplifier runs at 80 uA. The largest Vbc is 0.483, 0.486 and 0.480 V, and Q1's least Vce 0.342 V at slow_cold.
     - headroom bench, own rows quad_vbc and vce_q1_min; overload bench, own row vce_max_0dbm
   * - R30
     - The power-up settle rows counted from the end of a 1 us IREF ramp that the circuit had followed, so they read 0 and 0.031 us and could not fail.
     - major
     - A bench of its own (powerup_step) steps IREF from 0 to 50 uA in 10 ns, 1 us after VDD has settled, and the rows count from the step: 0.149, 0.159 and 0.140 us for the supply current and 0.099, 0.117 and 0.083 us for the IF common mode. The power-up bench keeps the VDD ramp for the Vce row.
     - power-up step bench, own rows powerup_supply_settle and powerup_if_common_settle; tcltest cases of scripts/settle.tcl
   * - R31
     - The IF offset sat at 3.0 sigma of its limit (8.25 mV over 300 samples at typ).
     - major
     - A ranking by mismatch group put the quad first, the followers and the X sources next (The IF offset, below). Each follower is three Nx=2 instances and each quad device two Nx=1 units. The ranking deck gives 6.04 mV. ``make mismatch`` on commit 17540ac gives 7.15 mV sigma over 300 samples at typ, -19.7 mV at worst, so the limit lies 3.5 sigma away, and the 6 mV goal is not reached after three recorded attempts (doc/failures.md). At fast_hot 13 of 100 samples stop in the operating point, so the hot rows have no figure and doc/mismatch.md was not rewritten (doc/failures.md, signoff/pending).
     - ``make mismatch``, doc/mismatch.md; conversion bench, own rows if_offset and lo_leak over 8 samples
   * - R32
     - The delivered model package was of the previous circuit.
     - major
     - ``make datasheet`` copies the package from the sign-off's model bench at typ and redraws the plots, and a tcltest case after the sign-off in ``make test`` fails when the committed package differs from the run's typical parameters by more than 1 % or 0.05 dB in a noise figure. The package and plots come from the run of commit 13c3623.
     - tests/signoff/package.test (``make params``)
   * - R33
     - CI took 29 minutes, and benches/vce.inc left out the four clamps.
     - minor
     - vce.inc probes the clamps. The compression bench is two benches, one a mode, and the model fault runs on a low-gain model bench of its own, so that the long decks run side by side. ``.ci/run`` on a clean clone of commit fb31099 passes in 21 min 45 s on 8 cores (spec check 1065 s, fault check 191 s). ``make signoff`` in a working tree took 23 min 15 s and 154 min of CPU on commit 13c3623, so the sign-off is bound by CPU time, most of it the model bench at three corners.
     - CI wall time on a clean clone; vce.inc
   * - R34
     - At 2.75 V, VDD ramps of 500 ns or less or 100 pF LO blocks take Q1, Q5, QFP or QFN over 1.5 V.
     - minor
     - Datasheet: 1 us ramps or slower, 10 pF blocks.
     - power-up bench, powerup_vce_max
   * - R35
     - Three Metal3 spaces in the quad (tail jog to outer collector riser) and one Metal2 space in the RF stage (Q1's VB1 column to its emitter) were 0.225 um between lines both wider than 0.39 um, under the 0.24 um of Mn.e. The kit's deck, which signoff's DRC runs, passes such a pair.
     - major
     - The quad's tail via sits 0.23 um inside the outer emitter's end and the RF stage's columns start 1.17 um right of the last emitter's centre, which leaves 0.245 um. ``make layout`` checks M1.e, M1.f, Mn.e and Mn.f with shielding off (layout/wide_space.drc) and keeps no GDS that fails them.
     - ``make layout``; tcltest cases in tests/wide_space.test

The X node
----------

The IF loop has two poles. The slow one sits at X, the high-impedance node where the quad's collectors, the current sources MLP and MLN and the input pair meet. The fast one sits at Y, where RL2 is loaded by the pair's collectors, the follower's input and, now, CDY. A fit of the loop bench's return ratio (Tian's method, ``signoff sim signoff/micromixer.toml loop --samples 0``) gave one pole at 100 MHz and no second pole below 20 GHz at commit 7e9ba0d. The 54 fF across RF put a zero at 4.9 GHz that cancelled the Y pole, so the loop had 96 deg of margin and the IF response fell like a single pole. With the feedback capacitor gone and 1 pF from each Y to VDD, the fit gives the poles below, at the ratio of about 14 that a maximally flat pair needs at a loop gain of 7.

.. list-table:: Loop poles, high gain, fitted to the loop bench's return ratio (schematic, commit 18fe2f0)
   :header-rows: 1

   * - Corner
     - Loop gain at 1 MHz
     - X pole
     - Y pole
     - Phase margin
   * - typ
     - 7.60
     - 94 MHz
     - 1.40 GHz
     - 72 deg
   * - slow_cold
     - 9.41
     - 82 MHz
     - 1.23 GHz
     - 68 deg
   * - fast_hot
     - 5.85
     - 114 MHz
     - 1.53 GHz
     - 77 deg

The X pole is set by X's capacitance against RX || (RF + RY), about 590 ohm with Y held. In the loop, the pair's input adds its Cpi and its Cmu multiplied by the gain to Y. Their product with the loop gain, T0 wX = gm5 RY / ((RF + RY) CX), is the RL2 drop over Vt divided by (RF + RY) CX, so it falls as 1/T and with wcs resistors. That is why the hot crossings droop most.

The table gives each device's share of the capacitance at XP. It comes from an AC run at 100 MHz of the conversion deck at typ, LO and RF at rest, with XP and XN driven differentially through 1 F, YP and YN held by 1 F, and a 0 V source in series with each device's X terminal (rf_stage and quad extracted, the other cells schematic). The same run gives each device's conductance at X, which sets the divider of the loop gain.

.. list-table:: Capacitance at XP by device, typ, high gain
   :header-rows: 1

   * - Device
     - Commit 7e9ba0d (fF)
     - Commit 18fe2f0 (fF)
   * - MLP drain, 500/0.5 um, now 1000/0.5 um
     - 222
     - 408
   * - MLHP, 400 um on VG, now 100 um on VGH
     - 784
     - 237
   * - CFHP across RF, now removed
     - 55
     - 0
   * - CCMP to PG (new)
     - 0
     - 401
   * - Bases of Q5A, Q5B and now Q5C
     - 106
     - 152
   * - MSWP drain, off in high gain
     - 55
     - 55
   * - QCP1 and QCP2 emitters
     - 47
     - 47
   * - CCXP and RCXP
     - 60
     - 61
   * - Quad collectors QA and QD (extracted)
     - 29
     - 29
   * - Wiring in mixer_wires
     - 30
     - 30
   * - Total
     - 1388
     - 1419

MLHP was the largest share and far larger than its duty. Its 400 um channel was fully on in high gain, so its gate area sat on X, and it still limited at only 0.38 mA at slow_cold. On a gate 0.6 V under VG, 100 um has the same on-resistance and limits at about 2 mA. CCMP is the price of holding X at a tone's onset, and MLP is twice as wide because the loop gain at the crossing ss_res_bcs_hot needs its output resistance (doc/failures.md, under "Loop gain under 5 at the crossing ss_res_bcs_hot"). The total is therefore unchanged, and the flat passband comes from the Y pole.

The noise table refers each IF-stage device's output noise to the differential current at X. It comes from the IF-stage circuit of the noise bench at 100 MHz and typ, divided by the same circuit's transimpedance (516 and 523 ohm). The quad and RF stage, held in one switching state, give 16.6 pA/rtHz at the same point on both circuits.

.. list-table:: Noise current at X by device group, pA/rtHz, typ, high gain
   :header-rows: 1

   * - Devices
     - Commit 7e9ba0d
     - Commit 18fe2f0
   * - MLP, MLN
     - 12.79 (71 %)
     - 14.17 (76 %)
   * - RFH and MLH
     - 7.55 (25 %)
     - 7.45 (21 %)
   * - Q7, Q8
     - 2.13
     - 2.10
   * - Q5 and Q6 devices
     - 1.92
     - 1.78
   * - MEF sinks, RCX and RCY, RL2, the rest
     - 1.2
     - 1.2
   * - IF stage in all
     - 15.17
     - 16.29

The sources carry most of the noise, and at twice the width their gm, and so their noise current, is 11 % higher. The noise figure is 10.26 to 11.16 dB over the corners against 9.89 to 10.81 dB before.

The droop row was checked with 50 fF more on each X, the wiring that drawing if_tia is expected to add: a scratch copy of the tree at commit 17540ac with xxp and xxn in mixer.spice at 80 fF, run by ``signoff sim`` of the conversion bench from signoff/micromixer.toml and crossings/crossings.toml. At fast_hot the high-gain gain at 500 MHz is 0.25 dB under its 50 MHz value (0.22 dB without the extra load), at the crossing ss_hot_low 0.39 dB (0.33 dB without it) and at the crossing ss_res_bcs_hot 0.49 dB (0.45 dB without it), against the 0.5 dB limit. The same check on commit 18fe2f0 gave 0.25 and 0.39 dB at the first two.

The IF offset
-------------

The 300-sample run of commit e236730 gave an IF offset of 8.25 mV sigma. To rank its contributors, a scratch deck outside CI runs the conversion deck's circuit in high gain at typ with the LO running and no RF, and takes the mean of the differential IF voltage over the 20 LO periods that end at 12 ns. It uses the kit's mismatch model sections as signoff's sample decks do, with the same fixed seeds (``.option seed``), and sets ``mm_ok=0`` on every kit device outside the group under test, so each group's offset is its own. On one seed the deck agrees with the conversion bench within 0.1 mV. Each group ran seeds 1 to 30, except the small groups, which ran 4 or 5 and stopped once they showed under 0.2 mV.

.. list-table:: IF offset by mismatch group, high gain, typ, seeds 1 to 30 (schematic, quad and RF stage extracted)
   :header-rows: 1

   * - Group
     - One follower device a side (mV)
     - Three follower units a side (mV)
     - Two units per quad device (mV)
   * - Every device
     - 8.34
     - 7.83
     - 6.04
   * - quad (QA to QD, now QA1 to QD2)
     - 5.03
     - 5.03
     - 2.92
   * - Followers Q7 and Q8
     - 4.00
     - 1.99
     - not rerun
   * - X sources MLP and MLN
     - 3.72
     - 3.72
     - not rerun
   * - Input pair Q5 and Q6
     - 2.07
     - 2.07
     - not rerun
   * - MEF sinks, RL2, the feedback, the low-gain branch, the common-mode loop and the rest of if_tia, bias, lo_buffer and rf_stage, each
     - under 0.15
     - not rerun
     - not rerun

The first column is the circuit of commit 18fe2f0 less the low-gain switch MVS, with each follower one Nx=6 device. The second is commit 83462bd, in which each follower is three Nx=2 instances. The third is commit 6971c2b, in which each quad device is two Nx=2 units. The quad and every device were run again on commit cdd6a55, which holds the circuit of commit 83462bd, and gave the same 5.03 and 7.83 mV. For those runs and the third column the deck was cut from the sample deck of ``signoff sim signoff/micromixer.toml conversion --corner typ --samples 2`` on the same commit, so that the extracted quad is the one drawn there. The kit draws each npn13G2 instance's area with a 10 % sigma whatever its Nx, so n instances cut a device's share by the square root of n. The RF stage adds nothing, because the quad takes half of each tail's DC to each X.

The quad was the largest contributor, so each of QA to QD is now two identical units in parallel (QA1 and QA2, and so on). The square root of two predicts 3.6 mV for the quad. With Nx=2 units (commit 6971c2b) the deck gives 2.92 mV, 18 % under that, or about 1.4 times the 13 % standard error of a 30-seed sigma. The whole circuit comes to 6.04 mV, about the 6 mV goal. The sources come next. For a given length their mismatch current does not depend on their width, since the offset is ΔVth times gm, so only a longer channel helps: at 1000/0.7 um it would fall by about 30 %, but the larger gates slowed the common-mode loop and the quad's Vbc reached 0.501 V at slow_cold (doc/failures.md). The pair already has three devices a side.

Two units of Nx=1, which keep the old emitter area, were compared with two of Nx=2 on the schematic at typ. The runs used commit cdd6a55 with scratch quad netlists and scratch copies of the configurations that simulate the quad's schematic in place of its layout (``signoff sim`` of the switching, conversion and noise benches, the noise bench as changed in commit 6971c2b). Nx=2 units switch slightly better and were drawn first, but on the extracted layout the model bench's low-gain IIP3 on transistors fell to 0.17 dBm at slow_cold, against 1.24 dBm with Nx=1 units (doc/failures.md, "Quad units of Nx=2 loaded the tails"), so the units are Nx=1. The ranking deck was not rerun with them. The kit draws each instance's area alike whatever its Nx, so their share should match that of the Nx=2 units, and the 300-sample run below is of the Nx=1 units.

.. list-table:: Quad unit choice, typ, schematic
   :header-rows: 1

   * - Quad
     - k_lo
     - High-gain conversion gain (dB)
     - Low-gain conversion gain (dB)
     - Noise figure (dB)
   * - One Nx=2 device each
     - 0.9760
     - 15.860
     - 4.172
     - 10.670
   * - Two Nx=1 units each
     - 0.9758
     - 15.858
     - 4.170
     - 10.670
   * - Two Nx=2 units each
     - 0.9785
     - 15.880
     - 4.192
     - 10.674

The layout places the eight units in a common-centroid core of two columns by four rows, A B, C D, C D and A B from the top, with a row of two dummies above and below (12.5 x 38.2 um). Every unit then has a device above and below it and a free outer side. The first layout had a ring of 16 dummies, but each dummy is a device in the extraction, and with them the quad was half of the whole mixer's 48 npn13G2 devices. Column 1 holds every QBP base and column 2 every QBN base, each on one trunk. The two A-B rows join TAILP and the two C-D rows TAILN. In each column the outer units rise on one Metal3 riser and the inner units on another, and two Metal4 tracks between the inner rows join each outer riser to the other column's inner riser, so XP and XN have equal lengths and cross symmetrically. LVS and signoff's DRC were clean on commit 13c3623 (``signoff extract signoff/quad.toml quad``), and the wide-metal spaces are as given in R35. The planted layout fault crosses the inner risers (QC on XP, QD on XN) and fails LVS of the quad.

The capacitance table and the rows below are of the Nx=2 units with the ring of dummies (commit 6971c2b) and were not rerun for the present quad. Its rows at every corner are in the README's results, from ``make signoff`` on commit 13c3623. The larger quad loads X and the LO. An AC run at 100 MHz of the conversion bench's typ deck, LO and RF at rest, Y held, with each pin pair of the quad driven differentially through a 0 V source, gives the quad's extracted capacitance per pin below (commits cdd6a55 and 6971c2b). The added 14 fF is 1 % of the 1.42 pF at X (The X node). At typ the high-gain gain at IF 1.5 GHz falls by 0.1 dB (conversion bench, both commits) and the high-gain loop gain at 1 MHz is 7.53 against the 7.60 of the loop table above. The switching factor rises slightly, which shows that the LO followers drive the larger base load.

.. list-table:: Quad's extracted capacitance per pin, typ
   :header-rows: 1

   * - Pin
     - One device each (fF)
     - Two units each (fF)
   * - XP, XN
     - 29.2
     - 43.1
   * - QBP, QBN
     - 26.5
     - 48.9

The rows below were rerun on commit 6971c2b with ``signoff sim signoff/micromixer.toml BENCH --corner CORNER --samples 0`` and, for k_lo, ``signoff sim signoff/quad.toml switching``, rf_stage and quad extracted and the other cells schematic. Each is met. The headroom rows give the worse of -20 and 85 C. The two_tone bench was run too, because the quad's emitters load the tails (case R15). The compression, recovery, overload, power-up and model benches were not rerun.

.. list-table:: Rows with the split quad, commit 6971c2b
   :header-rows: 1

   * - Row
     - Limit
     - typ
     - slow_cold
     - fast_hot
   * - High-gain conversion gain (dB)
     - at least 12
     - 15.86
     - 16.69
     - 14.88
   * - Low-gain conversion gain (dB)
     - 0 to 6
     - 4.18
     - 5.23
     - 2.96
   * - High-gain IF gain at 500 MHz less 50 MHz (dB)
     - within 0.5
     - 0.06
     - 0.28
     - -0.23
   * - High-gain gain at IF 1.5 GHz less IF 50 MHz (dB)
     - at most -5 at typ
     - -7.66
     - -7.67
     - -7.91
   * - Supply power, worse mode (mW)
     - at most 22 at typ
     - 21.69
     - 19.12
     - 24.28
   * - IF loop gain at 1 MHz, high gain
     - at least 5
     - 7.53
     - 9.32
     - 5.80
   * - IF loop gain at 1 MHz, low gain
     - at least 5
     - 8.15
     - 10.07
     - 6.37
   * - IF loop phase margin, high gain (deg)
     - at least 50
     - 72.1
     - 68.2
     - 77.2
   * - IF loop phase margin, low gain (deg)
     - at least 50
     - 65.8
     - 58.4
     - 74.2
   * - Common-mode loop phase margin (deg)
     - at least 50
     - 81.8
     - 85.5
     - 78.6
   * - Quad's largest Vbc at -10 dBm (V)
     - at most 0.5
     - 0.480
     - 0.483
     - 0.478
   * - Q1's least Vce at -10 dBm (V)
     - at least 0.3
     - 0.636
     - 0.357
     - 0.912
   * - High-gain noise figure (dB)
     - at most 12
     - 10.68
     - not run
     - not run
   * - RF S11, worst from 3.1 to 4.8 GHz (dB)
     - at most -8
     - -14.08
     - not run
     - not run
   * - Low-gain IIP3 on transistors, worse of -35 and -30 dBm (dBm)
     - at least -5
     - 1.09
     - 0.17
     - 2.02
   * - Switching factor k_lo
     - at least 0.9
     - 0.977
     - 0.983
     - 0.967

On commit cdd6a55 the same switching bench gives k_lo 0.976, 0.981 and 0.966, and the conversion bench at typ gives 15.85 dB in high gain and 4.17 dB in low gain. The two_tone bench gave a low-gain IIP3 of 1.54 to 2.60 dBm over the corners on commit 83462bd (doc/failures.md, under "Model bench stops on the low-gain playback"), so the least over the corners fell from 1.54 to 0.17 dBm, which fits the larger emitter capacitance on the tails. It was not rerun on commit cdd6a55.

The conversion bench over 40 fixed-seed samples at typ (``signoff sim signoff/micromixer.toml conversion --corner typ --samples 40``) gives an IF offset of 7.2 mV sigma on commit 6971c2b, the larger of the two modes, with 18.9 mV at worst, and at most 5.2 mV of LO leakage. The same run on commit 83462bd gave 8.0 mV sigma, 19.1 mV at worst and 5.3 mV of LO leakage. Seeds 1 to 30 of the new run give 6.0 mV in high gain, as the offset deck does, and seeds 31 to 40 give 9.9 mV. Forty samples give sigma to within about 11 %, so the 30-seed deck is the better measure of the change. The 300-sample run of ``make mismatch`` on commit 17540ac gives 7.15 mV sigma at typ (R31).

Changes to the plan
-------------------

I0 is 0.6 mA with about 50 ohm in the emitters of Q1 to Q3, in place of 0.4 mA and 28 ohm, at the same Rin (case R15). S11 is -13.5 dB at worst.

The LO followers take their drive from a tap of the 100 ohm termination (15 ohm and 35 ohm per side), at 0.7 of the port swing. A full swing moves the quad tails so far at twice the LO rate that their capacitance cost about 2 dB of low-gain IIP3.

The IF stage's tail is 3.2 mA with RL2 at 156 ohm, so the pair covers the IF current of a large tone, and RL2 still drops 0.25 V. X has no load resistor. Two hv pMOS current sources (1000/0.5 um, 0.6 mA each) feed the quad current, and a common-mode loop (an nMOS pair at 40 uA each into a pMOS mirror, driving the sources' gates) holds the mean of X at the mean of Y (cases R18 and R23). The sources have half the gate area of 1000/1 um ones, so that the loop follows the class-AB rise of a large tone, and 0.4 pF from each X to the sources' gates moves them with the mean of X at once, which holds X at a tone's onset. Two npn13G2 diodes per side, from VDD to X, are off at rest and feed X from the supply once a large tone pulls it 0.6 V down, which holds Q5 and Q6 under a 0 dBm tone and at power-up. Power is 21.7 mW at typ, against the 22 mW limit, in place of the planned 16 mW.

Low gain switches R_FL alone, with no shunt across X. Each feedback branch has an hv pMOS in series whose gate sits on a replica voltage, so that the branch current saturates at 0.9 mA in low gain, and the output compresses in place of folding back (case R16). The high-gain branch's gate sits 0.6 V lower in high gain, where it limits at about 2 mA, above a -10 dBm tone's IF current, and on the replica voltage in low gain. The switch gates keep their 6.4 kohm slowing resistors. The specification's two switched feedback resistors are unchanged, at 475 ohm plus the limit's channel in high gain and 75 ohm plus the switch and limit in low gain.

The high-gain feedback has no capacitor across it, and 1 pF from each Y to VDD sets the loop's second pole for a flat passband (The X node). The kit draws every npn13G2's area with a 10 % sigma whatever its size, so the mirror that sets the two tails mismatched by 22 % in one sample of the first circuit, and the quad turns that difference into LO at IF. The 1.4 pF at X and the 1 pF at Y take that LO current down before it reaches the output.

Each quad device is two Nx=1 units, and each IF follower three Nx=2 instances, because the kit draws every npn13G2 instance's area with a 10 % sigma whatever its Nx, so only more instances cut the IF offset (R31). The quad's array has a row of dummies above and below in place of a ring, since every dummy is simulated as a device.

The model's B3 makes the model's largest IM3 product as large as the IF stage's on the quad's own current, and an expansive IF stage goes on at its highest gain beyond I_TURN, because the present low-gain stage is expansive at typ and slow_cold (doc/failures.md).

The RF node's estimated wire load is gone from rf_stage, and the tail loads in mixer.spice are 2 fF, because the extraction holds each cell's own wiring and the quad sits on the RF stage's top edge, tail stub on tail stub.

The project keeps its own rows on Q1's least Vce (at least 0.3 V, 0.34 V at worst), the IF loop's gain in each mode and the common-mode loop's margin, the Vce of every npn13G2 under a 0 dBm tone and at power-up, the quad's Vbc at -10 dBm, the recovery after a 0 dBm burst, the supply and IF common-mode settling after IREF, the model's compression, the IF DC offset (within ±25 mV) and the LO leakage at IF (at most 20 mV) over the 8 mismatch samples, the low-gain IIP3 on transistors, and monotonic compression in both modes. signoff/micromixer.toml gives each limit's reason.

The model bench follows the plan's Model section, with a two-tone front-end run and the LO running, rather than the single-tone compression run of rf_stage that the Verification section names. Its G1, G3 and K_LO come from each mode's own X level, so each mode has a full parameter set, and the noise bench takes GAIN as a parameter so that the low-gain set has a noise figure too (12.2 to 14.5 dB, which no row holds). The bench also runs the whole mixer's conversion and low-gain two-tone decks at the same corner, for comparison only. The transistors' IIP3 is taken from the larger of the two IM3 products and the model's from their mean, since the model's products are equal, so the comparison errs against the model.

The second circuit fault is a slip in if_tia's tail device, 32 um wide in place of 320 um, rather than a GAIN buffer with one inverter. Swapped modes would give the model's low-gain row the high-gain parameters, whose IIP3 is -4.9 dBm at typ on transistors and in the model, inside the -5 dBm limit, so the row would not fail. The narrow tail gives 0.4 mA in place of 3.2 mA at typ, and the model's low-gain IIP3 fell to -14.1, -13.3 and -17.4 dBm at the three corners in the fault check of the CI run on commit 44da848. The fault is now judged on the own row model_typ, the same figure at typ alone, so that CI runs the model bench once under it, as the function fault is judged on function_typ.

NB is an RC-filtered copy of the IREF diode's gate (1.9 kohm and 2 pF), not the same net, because a schematic cannot tie two ports together. The filter also keeps noise on the IREF pin off the current sinks.
