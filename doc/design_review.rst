Design review
=============

The plan was reviewed before the first circuit, by hand calculation against the specification and the locked rows, and a second review added two more cases. Each case below is closed in the circuit or its bench, or is open with the part that will close it. Figures come from the schematic runs named in the last column (``signoff run signoff/micromixer.toml`` on commit fe32199 unless a scratch run is named), never from a layout.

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
     - The feedback is sized from the exact closed-loop expression, written in the if_tia schematic. R_FH is 851 ohm and R_FH ∥ (R_FL + Ron) is 197 ohm, which centres low gain at 3.3 dB typ, 5.0 dB slow_cold and 1.1 dB fast_hot.
     - conversion bench, row cg_lg at every corner. The crossings (rppd bcs with HBT wcs at 85 C, and the cold one) are later work.
   * - R2
     - Q7 reached 1.56 V at slow_cold under a -10 dBm tone in high gain, when Q6 cuts off and the whole tail runs through RL2.
     - blocker
     - RL1 and RL2 drop 0.25 V, RL2·I_tail is 0.50 V. The largest Vce is 1.35 V (Q7, slow_cold, -20 C).
     - headroom bench, row vce_max, -20 and 85 C at every corner
   * - R3
     - A fast GAIN edge kicks Y through the switch's channel charge and takes Q7 over 1.5 V.
     - major
     - A 6.4 kohm rppd in series with each switch gate gives 4.2 to 4.9 ns edges and a Y common-mode kick of -28 to +38 mV, in scratch transients of if_tia alone.
     - headroom bench toggles GAIN both ways inside its window with the -10 dBm tone on, row vce_max
   * - R4
     - The noise bench could not hold the quad in one state, so the held gain was zero.
     - major
     - lo_buffer brings the quad-base bias ends out as BQP and BQN. The noise bench holds them at VBQ ± 0.2 V, prints the tail split (2.1e5:1 or more) and gives no figure under 99:1.
     - noise bench, row nf_hg at every corner. With ±0.05 V (a scratch copy) the split is 31:1 and the row is not measured.
   * - R5
     - A quarter-size replica does not exist, and an Nx = 1 replica at half the density set I0 to 0.22 mA.
     - major
     - The replica is two Nx = 1 diodes at I0/4 with 4× the emitter resistors, at the density of Q1 and Q2. I0 is 389 to 416 uA over the corners.
     - headroom bench printing i0_ua at every corner and temperature, and rows s11 and cg_hg
   * - R6
     - High gain is the binding phase-margin case, and a switch on the Y side adds a pole.
     - major
     - 20 fF across R_FH, 38 fF across R_FL, the switch on the X side. The loop gain is 2.2 to 3.2 in high gain and 3.5 to 5.0 in low gain, lower than the planned 4 to 5, so the margin is 110 deg or more.
     - loop bench (Tian's method on the real netlist with the quad and IF load in place), rows pm_hg and pm_lg at every corner. The cold crossing is later work.
   * - R7
     - The model needs a measured switching factor, since 2/π·0.9 misreads the transistors by up to 0.9 dB.
     - minor
     - Not built yet. A scratch run of lo_buffer and quad gave k_LO of 0.980 to 0.987 over the corners.
     - model bench, rows model_cg_hg and model_cg_lg (pending)
   * - R8
     - High-gain margin was under 1 dB at the hot crossing.
     - minor
     - R_FH is 851 ohm and Q5 to Q8 are Nx = 6. High gain is 14.8 dB at fast_hot.
     - conversion bench, row cg_hg, whose fast_hot value CI prints. The hot crossing is later work.
   * - R9
     - The class-AB mean current rises under a -10 dBm tone, so X falls and the quad's Vbc grows.
     - minor
     - Load drops of 0.25 V. The headroom bench logs X and Y common mode and the quad's Vbc in each mode. The Vbc rule of 0.5 V is not met under a -10 dBm tone: 0.76 V in high gain and 0.57 V in low gain (slow_cold, -20 C), because X also carries the IF swing. This is open.
     - headroom bench, printed figures quad_vbc_hg_v, quad_vbc_lg_v, x_common_*, y_common_*
   * - S1
     - The 4 pF DC block leaves the RF node open at the 10 MHz tone spacing, so Q1's second-order current mixes back and the RF stage alone misses -5 dBm of IIP3 at slow_cold.
     - major
     - Held. The undegenerated stage gave -6.2 dBm at slow_cold. About 28 ohm in the emitters of Q1, Q2 and Q3, with 4× in the replica, gives +1.1 dBm at slow_cold, with Rin still 45.8 to 51.8 ohm at the three corners.
     - own row rf_stage_iip3 (bench rf_iip3) at every corner. The failing case was run once on the undegenerated netlists, outside CI.
   * - S2
     - The model's low-gain IIP3 would leave out the IF stage, whose own IIP3 is near +1 dBm referred to the RF input.
     - major
     - Held. A scratch two-tone run of if_tia alone in low gain gave +0.3 dBm (typ) and +0.9 dBm (slow_cold) referred to the RF input. The model must take if_tia's signed third-order coefficient in each mode from a block run and apply it after the mixing.
     - pending row model_if_third_order, then the model bench, row iip3_lg

Changes to the plan
-------------------

The RF stage has equal emitter degeneration (case S1). The replica resistors scale with it, and Rin at the three corners stays within 45.8 to 51.8 ohm, while the cold crossings reach 41 ohm. S11 is still -13.8 dB at worst.

NB is an RC-filtered copy of the IREF diode's gate (1.9 kohm and 2 pF), not the same net, because a schematic cannot tie two ports together. The filter also keeps noise on the IREF pin off the current sinks.

The IF stage's loop gain is 2.2 to 5.0 rather than 4 to 5, because RL2's drop is held at 0.25 V (case R2). The phase margin is large for that reason, and the compensation capacitors cost some bandwidth but no flatness.
