Design review
=============

The plan of the library and of aaf1m (the architecture of Precella) was reviewed before design work by taking concrete cases through it at the worst corners. The working of findings R1 to R11 and the figures quoted for them are in the design review of the first plan, section Findings, and the plan as it stands is the fixed one. A second review of the plan filed three more cases, C1 to C3, which were checked with the arithmetic and the single-device ngspice runs given below the table. Every limit named here is the specification's.

Only the covering tests of R6 exist so far. Every other row names the test or run that will cover it, which is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 30 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Every current scales with T/R(T), which is 1.69 at 125 C in silicon, so the first plan's 25 uA for each of eleven OTAs drew about 465 uA at ss_hot and fs_hot against the 300 uA limit.
     - blocking
     - The current is budgeted at 125 C, with at most 170 uA typical (about 13 uA for each OTA with its CMFB). C3 lowers the cap to 150 uA.
     - Not built yet: the op bench at every corner and the thermal bench at 125 C.
   * - R2
     - The PTAT bias raises the overdrive with temperature. At ss_hot and 3.0 V with the pair's gates at 1.5 V, the first plan's tail kept only 0.12 to 0.16 V, delivered 74 to 84 % of its current, and G fell by 8 to 14 %.
     - blocking
     - NMOS pair at about 0.28 V overdrive at tt, at least 0.25 V across the tail at ss_hot with every saturation voltage at 1.69 times its tt value, VCM chosen from this study, and no cold floor.
     - Not built yet: a headroom bench at ss_hot and 3.0 V that prints the tail's drain-source voltage against its saturation voltage, and the thermal bench.
   * - R3
     - ngspice ignores tc1 and tc2 of res_xhigh_po, so every signed-off run at minus 40 or 125 C sees a flat resistor. A constant-gm bias would look flat there and drift 28 % in silicon, and the current at 125 C reads 1.33 instead of 1.69 times its 27 C value.
     - serious
     - A thermal bench with a plain resistor carrying the model card's coefficients holds f-3dB, current and headroom at minus 40, 27 and 125 C. The passive corners are at 27 C, and the datasheet states the limit.
     - Not built yet: the thermal bench, with a test that its resistor gives the model card's value at 27 C and its coefficients at minus 40 and 125 C.
   * - R4
     - With the passives typical at all five transistor corners, f-3dB stays between 0.90 and 0.99 MHz, and a filter with C3 halved reads 1.26 to 1.37 MHz and 41 to 45 dB at 3 MHz, inside both rows.
     - serious
     - The passive corners rc_slow and rc_fast at 27 C, where C3 halved moves f-3dB from about 1.13 to 1.55 MHz. A spec entry that still misses is listed, and the design is not moved to catch it.
     - Not built yet: fault entries for lvs, spec f3db and spec atten_3mhz at rc_fast, and the ladder comparison.
   * - R5
     - The kit's DRC has no rule for an mcon or via over a gate, so a router via stack moved onto a 20 um gate is clean.
     - serious
     - The router places its own licon to poly, and the fault moves one of these onto the channel, where licon.5 fires.
     - Not built yet: the router fault entry expecting drc licon.5.
   * - R6
     - A group with no fingers has a NaN centroid that passes every comparison, and the ring check passes when it finds no pair or mirror.
     - serious
     - Both checks fail on an empty group, on a finger count other than the primitive's description, and on a number of pairs and mirrors other than the description's.
     - Unit tests of the centroid check on a member with no finger and on a wrong finger count, and of the guard-ring check on one group more and one fewer than the GDS holds.
   * - R7
     - Magic extracts wiring capacitance only. With the first plan's input devices (cgg near 280 fF) each node gained 28 % of C1, f-3dB fell from 0.91 to 0.84 MHz, and a scipy ladder built from extracted capacitances alone was off by up to 6.6 dB below 3 MHz, more than C1 doubled shows.
     - serious
     - G and the OTA's port capacitances come from an OTA bench, and the predistortion and the scipy model count them, with a grounded parasitic at half its value in a floating element.
     - Not built yet: the OTA bench, and a test of the ladder comparison that fails with C1 doubled and with C1 and C3 swapped.
   * - R8
     - Every ladder capacitor is floating, so node 1 drives three CMFB loops into a few tens of fF and crosses near 80 MHz, above the load-mirror poles. A single OTA loaded with C1 crosses at 1.6 MHz with about 90 degrees.
     - serious
     - Common-mode stability is measured on the assembled, extracted filter, with a step at every node and the loop broken at node 1 while the others stay closed.
     - Not built yet: the cmfb bench on the extracted filter.
   * - R9
     - The first plan asked 70 nV/sqrt(Hz) for each OTA, below the 73 nV/sqrt(Hz) of the input pair alone, while the ladder's noise gain (about 3.2 MHz equivalent) lets the 300 uVrms row allow about 168 nV/sqrt(Hz).
     - serious
     - At most 128 nV/sqrt(Hz) for each OTA at 27 C, flicker corner at or below 50 kHz, and the gate area sized from the integrated noise.
     - Not built yet: the noise bench at every corner and an OTA noise bench at 27 C.
   * - R10
     - The kit varies the MiM edge by 0.095 um on each side, so a 3 um unit spreads by plus 18 and minus 16 %, and the fast crossing reached 1.21 MHz and 39.6 dB at 3 MHz.
     - minor
     - Units of at least 4 um on a side.
     - Not built yet: a unit test of the capacitor array's unit size.
   * - R11
     - Gin and Gs cannot share one pair on a differential input, so single-pair cells need eleven OTAs against the request's ten.
     - minor
     - Recorded as a deviation, and the power and noise budgets count eleven.
     - Not built yet: a unit test of the filter schematic's instance count.
   * - C1
     - The plan gives no input common-mode range. Benches that bias the input at VCM never run Gin at the front end's VDD/2, which is 1.5 V at 3.0 V, and there Gin's tail keeps 0.24 V at ss and 125 C when the resistor is also 15 % low.
     - minor
     - The input common mode is VDD/2 of the supply (1.5 to 1.8 V). The ac, hd3, noise and op benches drive the input there and not at VCM, and Gin's pair is sized to keep 0.25 V across its tail with its gates at 1.5 V at ss and 125 C with the resistor 15 % low.
     - Not built yet: the benches' input at VDD/2, and a headroom case of the thermal bench with Gin's gates at 1.5 V.
   * - C2
     - A common-mode oscillation of the parallel CMFB loops at node 1 or x2 (at ff_cold, say), or a bias core left in its zero-current state, passes every binding row. The ac, noise and op benches linearise about or solve for an operating point, HD3 is read differentially, where a symmetric common-mode swing cancels, and pm_deg is a stretch row.
     - serious
     - A gating check on the extracted filter at every corner ramps the supply and then steps the common mode of each node in turn. It fails unless the supply current and every node's common mode settle to their operating values.
     - Not built yet: the settle check, with tests of a trace that settles just outside its tolerance, a trace that rings and a missing trace.
   * - C3
     - The current follows 1/R, and R has a process spread of plus or minus 15 %. With R 15 % low, 170 uA typical becomes 338 uA at 125 C (170 times 1.69, divided by 0.85). No planned run sees it, because rc_fast is at 27 C (about 200 uA), the hot corners have a flat resistor (about 226 uA) and the thermal bench uses the nominal resistor (287 uA).
     - blocking
     - The typical current is capped at 150 uA (about 11.8 uA for each OTA with its CMFB, at most 20 uA for the bias block and VCM divider), which gives 298.6 uA in that case. The thermal bench runs with the resistor at both spread limits, at ss and ff, at 3.0 and 3.6 V, and holds current and headroom there.
     - Not built yet: the thermal bench with the resistor spread.

The collapse that was filed with C1 does not occur with the planned pair, so only the missing range stands as a finding. In the single-device ngspice decks of doc/review/c1 of nfet_g5v0d10v5 with W/L of 3/4, bulk at ground, drain at 1.5 V and an ideal current sink at the source, the device carries 2.55 uA at tt and 27 C with a gm/Id of 7.3 per volt (0.28 V overdrive, G of 9.3 uS). With the gates at 1.5 V its source, which is the tail's drain, sits at 0.32 V there and at 0.27 V at ss and 125 C with 1.69 times the current. Its gate-source voltage at ss and 125 C is 1.23 V, whereas VCM at 1.8 V with 0.25 V across the tail would need 1.55 V, so tail headroom does not push VCM to 1.8 V. With 1.69/0.85 times the current (the resistor 15 % low) the source falls to 0.24 V. A 6/8 device reads 0.33, 0.28 and 0.25 V in the same three runs.

C3 is arithmetic on the plan's own figures. T/R(T) at 125 C from the model card's coefficients is 1.692, so 170 uA becomes 287.7 uA with the nominal resistor and 338.4 uA with the resistor 15 % low. The 150 uA cap leaves 1.4 uA of margin in that case, before any rise of the bias current with the supply, which the thermal bench at 3.6 V must show. In the single-device ngspice decks of doc/review/c3, a 0.35 by 20 um res_xhigh_po reads 147.29 kOhm in the kit's tt section, 125.20 kOhm in ll and 169.38 kOhm in hh (minus and plus 15.0 %), and within 0.03 % of these at 125 C.

C2 was checked against the bench and check tables of the architecture of Precella (sections Schematics and benches, and Own checks) and the specification's rows, where the CMFB phase margin is the only common-mode figure and is a stretch row. The supply ramp promised in section OTA has no bench. No run was made for C2.

Review of the changes for C1 to C3
----------------------------------

The fixes for C1 to C3 change the plan, so they were reviewed on their own against the request and the plan. The review found the faults below. Each adopted fix is a rule for the OTA, the bias block and their benches, which are not built yet, and stands on the pending list until its covering run exists. The figures come from single-device and small-circuit ngspice runs and a scipy model of the ideal ladder made for the review in a scratch folder. Those decks are not kept in the project, so the figures are quoted as estimates.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 30 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - A weak-inversion beta multiplier with no start-up circuit starts in ngspice with a 1 us and with a 10 ms supply ramp at every corner tried, so the C2 ramp passes a core that has lost its start-up circuit. With about 0.7 nA of leakage on its gate node the same core stays off at ss and minus 40 C.
     - serious
     - The settle check ramps the supply in 1 us and in 10 ms, with a stated leakage load of about 1 nA on the core's gate nodes, states its step size, tolerance and time window, and takes the expected values from the op bench's limits. A planted fault disconnects the start-up circuit and must fail it.
     - Not built yet: the settle check and its start-up fault.
   * - F2
     - C1's headroom condition (0.25 V across Gin's tail with its gates at 1.5 V at ss and 125 C with the resistor 15 % low) exists only in silicon. The signed-off hot corners have a flat resistor and give 0.31 V, and with the model card's coefficient and the resistor 15 % low a W/L 3/4 pair gives 0.24 V.
     - serious
     - The thermal bench also drives Gin at VDD/2 and holds the tail margin at ss and 125 C with the resistor 15 % low. The mc and psrr benches drive the input at VDD/2 as well.
     - Not built yet: the thermal bench.
   * - F3
     - Meeting C1 by resizing Gin's pair alone (W/L 4/4 at 1.92 uA) costs about 6 dB of HD3 (minus 43.5 dB for the bare pair at ss and minus 40 C with the resistor 15 % high) and lets Gin's G drift 3 % against the other cells, about 0.55 dB of DC gain against the 0.2 dB budget.
     - serious
     - All eleven OTAs stay one cell. The OTA study weighs a body tie of the input pair to its source in a deep-n-well p-well (0.33 V across the tail at W/L 3/4 in the same case) against a longer pair, and records the choice.
     - Not built yet: the OTA study and the headroom bench.
   * - F4
     - G ro of at least 300 cannot be met at 125 C with a W/L 3/4 input pair, whatever its load, because the pair's own gm/gds falls to about 230 there with the resistor 15 % low. W/L 6/8 gives about 730.
     - serious
     - The input pair is at least 8 um long, or cascoded with the cascode's saturation voltage counted in the headroom study.
     - Not built yet: the OTA bench for G ro at every corner.
   * - F5
     - With every OTA at exactly 128 nV/sqrt(Hz) white and a 50 kHz flicker corner, the integrated noise reaches about 299 uVrms at ss and 125 C with the resistor 15 % high and the capacitors 12 % high, a corner that no signed-off run simulates.
     - minor
     - The noise budget of an OTA is set on its total in-band noise, flicker included, at about 128 nV/sqrt(Hz) equivalent.
     - Not built yet: the OTA noise bench at 27 C and the noise bench at every corner.
   * - F6
     - The CI budget of 5, 5 and 50 minutes holds no time for the own checks, the settle check at seven corners or the thermal bench at 24 points.
     - minor
     - The own checks get a measured slot in CI, and runs that do not fit move to make crossings.
     - The CI times of each part, measured on every run of the test target.

The review found that the 150 uA cap of C3 holds its case with about 3 % of margin (the simulated bias core rises 1.934 times at ff, 125 C, 3.6 V and the resistor 15 % low), and that an input common mode at VDD/2 does not collide with the VCM that the headroom study may choose.
