Primitive cells
===============

The primitive cells are the devices, the input pair and the two mirrors from which the OTA of aaf1m is built. Every device is a thick-oxide sky130_fd_pr__nfet_g5v0d10v5 (nmos) or sky130_fd_pr__pfet_g5v0d10v5 (pmos), and every finger is one instance with its own w and l in um, with no m= and no nf=. The schematics are in cells/CELL.spice, one subcircuit a file, written apart from the layout. The testbenches are in benches/, and signoff/primitives.toml holds the benches and the rows.

Cells
-----

.. list-table::
   :header-rows: 1
   :widths: 22 26 52

   * - Cell
     - Ports
     - Devices
   * - nmos_min_f1, nmos_min_f4
     - d g s b
     - nmos, 1 or 4 fingers of W 0.42, L 0.5
   * - nmos_large_f1, nmos_large_f4
     - d g s b
     - nmos, 1 or 4 fingers of W 5, L 4
   * - pmos_min_f1, pmos_min_f4
     - d g s b
     - pmos, 1 or 4 fingers of W 0.42, L 0.5
   * - pmos_large_f1, pmos_large_f4
     - d g s b
     - pmos, 1 or 4 fingers of W 5, L 4
   * - pair_n
     - inp inn outp outn tail vss
     - nmos, 4 fingers of W 1.5, L 8 for each of a (inp, outp) and b (inn, outn), sources on tail; 2 dummies on tail
   * - mirror_n
     - in out vss
     - nmos 1:1, 4 fingers of W 8, L 4 for the diode and for the output; 2 dummies on vss
   * - cascode_mirror_p
     - in out vdd
     - pmos, 4 fingers of W 8, L 4 for each of m1 to m4 (m1 and m2 at vdd, cascodes m3 and m4 on inner nets a and b); 2 dummies on vdd, 4 on a, 2 on b

The body of an nmos is the substrate ring (b or vss) and that of a pmos the n-well ring (b or vdd). Dummies have drain, gate and source on one net, so LVS drops them on both sides, and they stay in the schematics for their capacitance.

Operating point of the benches
------------------------------

Every bench biases its cell as the OTA does. An input device carries 2.8 uA at 27 C, and an OTA's tail carries 5.6 uA of the 11.8 uA that the current budget leaves for each OTA with its CMFB. The input common mode is VDD/2, and the output common mode VCM, which is not chosen yet, is taken as VDD/2 too.

The PTAT core sets every current to I = n UT ln(K)/R, so the current follows T/R(T). Each corner of signoff/primitives.toml carries two parameters from precella/bias.py, and the mirror and pair benches scale their currents by them. iscale is T over 300.15 K, which is what ngspice gives, because it holds res_xhigh_po flat in temperature with the kit's combined models. iscale_si also divides by R(T)/R(27 C) from the model card's coefficients (tc1 of minus 2.47e-3 and tc2 of 2.7e-6), which is what silicon gives. A test holds the file's values to the module.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Corner
     - iscale
     - iscale_si
   * - tt (27 C)
     - 1
     - 1
   * - ss_hot, fs_hot (125 C)
     - 1.3265
     - 1.6922
   * - ff_cold, sf_cold (minus 40 C)
     - 0.7768
     - 0.6596

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Bench
     - Bias and figures
   * - CELL_id (8 devices)
     - The gate is driven by one diode-connected kit finger of the cell's own size that carries 1.4 uA per square (1.176 uA for W 0.42, L 0.5 and 1.75 uA for W 5, L 4). Source and body are on their rail, and the drain is held at VDD/2. For a pmos the magnitude of the drain current is printed.
   * - mirror_n_ratio
     - Two copies, 5.6 uA times iscale and times iscale_si into in. Each output is the common source of eight kit fingers of W 1.5, L 8 with their gates at VDD/2, which is where the input pair puts the tail. Prints the ratio errors of both copies, and the output resistance of the first from its admittance at 1 Hz with the common source held at ac ground by a 1 F capacitor. va_v is that resistance times the output current.
   * - cascode_mirror_p_ratio
     - Two copies, 2.8 uA times iscale and times iscale_si out of in, which is one load branch. The output is held at VDD/2. Prints the ratio errors and the output resistances from the admittance at 1 Hz.
   * - pair_n_offset
     - 5.6 uA times iscale in an ideal tail, both drains held at VDD/2, common mode at VDD/2. A behavioural source steers the differential input until both drain currents are equal, and that input is printed. An ac run then reads the slope of Ia minus Ib against the differential input at that point.
   * - pair_n_gm
     - Two pairs, each with its own ideal tail of 5.6 uA times iscale, inputs at VDD/2 with 1 V ac differential. G is half the slope of Ia minus Ib, and the row takes G1/G2 minus one.
   * - pair_n_cap, mirror_n_cap, cascode_mirror_p_cap
     - The cell at its operating point, driven at 1 MHz on one port while the other is held at ac ground. The capacitance is the imaginary part of the port admittance over 2 pi f. mirror_n's output is held at 0.4 V, near the common source of the input pair.

Limits
------

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 12 30

   * - Row
     - Min
     - Max
     - Unit
     - Judged
   * - nmos_min_f1_id, nmos_min_f4_id
     - 1.14, 4.53
     - 2.26, 9.04
     - uA
     - every corner
   * - nmos_large_f1_id, nmos_large_f4_id
     - 1.25, 4.98
     - 2.48, 9.94
     - uA
     - every corner
   * - pmos_min_f1_id, pmos_min_f4_id
     - 0.915, 3.66
     - 1.82, 7.31
     - uA
     - every corner
   * - pmos_large_f1_id, pmos_large_f4_id
     - 1.25, 4.99
     - 2.49, 9.96
     - uA
     - every corner
   * - mirror_n_ratio, mirror_n_ratio_si
     - -5
     - 5
     - %
     - every corner
   * - mirror_n_va
     - 12.9
     -
     - V
     - every corner
   * - cascode_mirror_p_ratio, cascode_mirror_p_ratio_si
     - -5
     - 5
     - %
     - every corner
   * - cascode_mirror_p_rout, cascode_mirror_p_rout_si
     - 33.0
     -
     - MOhm
     - every corner
   * - pair_n_offset
     - -6.0
     - 6.0
     - mV
     - 40 samples at tt, every sample
   * - pair_n_offset_3sigma
     - -6.0
     - 6.0
     - mV
     - 40 samples at tt, mean plus and minus 3 sigma
   * - pair_n_slope
     - 0
     -
     - uS
     - every corner
   * - pair_n_g_mismatch
     - -1.90
     - 1.90
     - %
     - 40 samples at tt, mean plus and minus 3 sigma
   * - pair_n_cin, pair_n_cout
     - 49.8, 7.89
     - 99.4, 15.7
     - fF
     - every corner
   * - mirror_n_cin, mirror_n_cout
     - 362, 47.2
     - 722, 94.2
     - fF
     - every corner
   * - cascode_mirror_p_cin, cascode_mirror_p_cout
     - 247, 32.1
     - 493, 64.0
     - fF
     - every corner

Device current
~~~~~~~~~~~~~~

The nominal current of a device cell is its current at tt on the schematic. It is not the number of fingers times the reference finger's current, because the cell's drain sits at VDD/2 and the reference's at its own gate voltage, and a short channel conducts more at the higher drain voltage (1.36 times for the 0.5 um nfet at tt). The row runs from the nominal divided by the square root of 2 to the nominal times the square root of 2, rounded inwards to three digits, so that a drawn width halved or doubled falls outside it at tt wherever the current follows the width. The width of the window is a judgement set by that factor-of-2 rule. A minimum-length nfet is not used to copy a current at the OTA's drain voltage.

The factor of 2 was run in the deck doc/review/width/width_tt.sp, which doc/review/width/make_deck.py writes, with every device cell's finger width as drawn, doubled and halved at tt and the bias of the CELL_id benches. Every changed cell falls outside its row except nmos_min_f1 and nmos_min_f4 with the width doubled. The minimum cells have no model at W 0.21, so the deck leaves their halved case out.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Cell at tt
     - As drawn (uA)
     - W doubled (uA)
     - W halved (uA)
   * - nmos_min_f1
     - 1.598
     - 1.911
     - no model
   * - nmos_min_f4
     - 6.394
     - 7.644
     - no model
   * - nmos_large_f1
     - 1.758
     - 3.663
     - 0.833
   * - nmos_large_f4
     - 7.033
     - 14.65
     - 3.332
   * - pmos_min_f1
     - 1.293
     - 2.311
     - no model
   * - pmos_min_f4
     - 5.172
     - 9.242
     - no model
   * - pmos_large_f1
     - 1.762
     - 3.360
     - 0.995
   * - pmos_large_f4
     - 7.048
     - 13.44
     - 3.981

The minimum nfet cells with the width doubled gain only 20 %, because at the same gate voltage a 0.84 um finger of L 0.5 carries about 1.7 times less current per um than the 0.42 um reference in the kit's model. These two rows therefore do not catch a doubled width. The row is not narrowed to catch it, because its limit would then be set by the simulated corners alone. LVS compares every device width within 1 %, so a drawn width error is still found there, and the miss is on signoff/pending.

Mirror ratio
~~~~~~~~~~~~

mirror_n is the OTA's tail, and G follows the square root of the tail current, so a ratio error of e moves G and f-3dB by about e/2. An error shared by every cell at one corner is taken up by the bias setting at tt, and only its change from corner to corner eats the f-3dB margin, which the plan puts at about 1 % at the passive corners. The row bounds the error itself at 5 %, a judgement, and the change between corners is judged by the filter's f-3dB rows at those corners. The row holds at the current that ngspice gives at the corner, and a second row holds the same limit at the current that silicon gives. The first tail mirror (4 fingers of W 2, L 4) did not hold at ss_hot at the scaled currents, because its output at the pair's common source (about 0.29 V) left it out of saturation. The fingers were widened to W 8 at the same L, which lowers the saturation voltage by about a factor of 2 and keeps the output resistance, and both rows now hold.

cascode_mirror_p is the OTA's load. Its ratio error does not change G, and it appears as a common-mode current that the CMFB must cancel. The row allows the same 5 % as the tail mirror, a judgement until the CMFB's correction range is known. Its fingers were widened from W 2 to W 8 as well, because at W 2 the cascode left saturation at VDD/2 on a 3.0 V supply with slow PMOS (ss_hot, sf_cold), which cut its output resistance at the silicon current under the row's limit and raised its output capacitance about threefold.

Output resistance
~~~~~~~~~~~~~~~~~

G ro is the product of G and the OTA's differential output resistance. With G half the gm of an input device and the differential output resistance twice the resistance r of each output node to ground, G ro equals gm times r. Each output node sees the input device's drain and the load in parallel, and the row gives each half of the conductance that G ro of 300 allows. The load must then show at least 600/gm. At the tt point the plan sets G near 9.1 uS, so gm is 18.2 uS and the load needs 33.0 MOhm. The PTAT bias holds G near constant over temperature, so the limit is the same at every corner. The fault cascode_bypassed takes the cascode out in the schematic and the layout, and the faults check of the signoff run reads 12.6 to 16.0 MOhm at the five corners, so every corner fails this row.

The tail's output resistance does not enter G ro. It sets how far the tail current, and with it G, moves when the common source moves. Gin's pair sits at the front end's common mode VDD/2 and every other pair at VCM, so Gin's G differs from the others by dV/(2 va), where dV is the difference of the two common modes and va is the tail's output resistance times its current. G mismatch between cells is a DC gain error, and the row gives this effect a quarter of the 0.2 dB gain budget (0.58 % of G). VCM is not chosen yet, and the row takes dV as 0.15 V, which is VDD/2 at 3.3 V less a VCM of 1.5 V, the gate voltage that the plan's headroom cases use. The tail then needs va of at least 12.9 V. The quarter split and the 0.15 V are judgements. At ss_hot and sf_cold the tail sits at 0.29 and 0.34 V and reads 4.2 and 12.3 V, so the row is not met there and stands on signoff/pending. The OTA study must hold VCM close to VDD/2 or give the tail more headroom.

Input pair offset and G
~~~~~~~~~~~~~~~~~~~~~~~

The request sets no figure for the filter's DC offset. The project holds the differential output offset of aaf1m within 10 mV at 3 sigma as its own target. At DC every gyrator forces its two nodes equal, and solving the ladder with an input-referred offset o_k added at each of the eleven OTAs gives an output of one half of the sum of plus or minus o_k, with every cell at weight one half. Independent cells of one sigma then give sqrt(11)/2 = 1.66 times that sigma at the output, so each OTA's input-referred offset must stay within 6.0 mV at 3 sigma. The pair rows hold the bare pair to the whole of that share. The OTA's own row, with its load, will hold the total. pair_n_offset holds every sample within 6.0 mV, which also sees a systematic offset, and pair_n_offset_3sigma holds the mean plus and minus three standard deviations.

The offset loop balances whichever way the gates are wired, so a pair with crossed gates gives an offset of the same size. pair_n_slope reads the slope of Ia minus Ib against the differential input at the balanced point and must be positive. It is about 2G. The fault crossed_gates crosses the gates in the schematic and the layout, which LVS still matches, and the faults check of the signoff run reads the slope at minus 16.5 to minus 20.8 uS, negative at every corner.

The DC gain of the filter is Gin/(Gs + Gl), so the relative gain error from G mismatch between cells has 1.22 times the standard deviation of one cell's G. The pair's current-factor mismatch gets half of the variance of the 0.2 dB budget (2.33 %) at 3 sigma, the tail's current mismatch the other half. One pair may then spread by 1.35 % at 3 sigma, and the difference of two pairs by 1.90 %, which pair_n_g_mismatch holds. The kit's thick-oxide models carry threshold mismatch only, so this row reads the small G change that a threshold offset causes through the current split and no current-factor mismatch. That weakness is on signoff/pending.

Port capacitances
~~~~~~~~~~~~~~~~~

The port capacitances of the pair and the load feed the predistortion of the filter's capacitors. Magic extracts wiring and junction areas, so these rows see the drawing, and each is held within a factor of the square root of 2 of its extracted value at tt, so that a drawing that doubles or halves a port's capacitance fails. The window is a judgement set by that factor-of-2 rule. The schematic has no junction areas, so its output capacitances are far lower (1.03 fF for the pair at tt against 11.1 fF extracted).

By hand, with Cox of 2.977 fF/um2 (toxe of 11.6 nm in the kit's model) and an overlap of 0.275 fF/um, each input device of pair_n (48 um2) has 96.9 fF from gate to source in saturation and 1.65 fF to its drain. The differential input capacitance is half of their sum, 49.3 fF. The schematic reads 52.7 fF at tt, and the extracted pair 70.3 fF, of which the difference is wiring. mirror_n's eight gates (256 um2) give about 535 fF by the same rule, and the schematic reads 481 fF at tt.

Results after extraction
------------------------

Each value below comes from ``signoff run signoff/primitives.toml`` of this revision, on the netlists extracted from the layouts (build/signoff/primitives/spec/values.csv).

.. list-table::
   :header-rows: 1
   :widths: 28 14 14 14 14 16

   * - Row
     - tt
     - ss_hot
     - ff_cold
     - sf_cold
     - fs_hot
   * - nmos_min_f1_id (uA)
     - 1.598
     - 1.458
     - 1.811
     - 1.639
     - 1.567
   * - nmos_min_f4_id (uA)
     - 6.394
     - 5.832
     - 7.242
     - 6.556
     - 6.266
   * - nmos_large_f1_id (uA)
     - 1.758
     - 1.758
     - 1.760
     - 1.757
     - 1.760
   * - nmos_large_f4_id (uA)
     - 7.033
     - 7.031
     - 7.039
     - 7.028
     - 7.040
   * - pmos_min_f1_id (uA)
     - 1.293
     - 1.270
     - 1.333
     - 1.218
     - 1.385
   * - pmos_min_f4_id (uA)
     - 5.172
     - 5.081
     - 5.333
     - 4.873
     - 5.539
   * - pmos_large_f1_id (uA)
     - 1.762
     - 1.760
     - 1.767
     - 1.752
     - 1.774
   * - pmos_large_f4_id (uA)
     - 7.048
     - 7.039
     - 7.067
     - 7.008
     - 7.095
   * - mirror_n_ratio (%)
     - -1.25
     - -2.96
     - -0.80
     - -1.75
     - -0.93
   * - mirror_n_ratio_si (%)
     - -1.25
     - -4.71
     - -0.75
     - -1.63
     - -1.24
   * - mirror_n_va (V)
     - 17.9
     - 4.20
     - 32.0
     - 12.3
     - 21.7
   * - cascode_mirror_p_ratio (%)
     - -0.005
     - -0.007
     - -0.005
     - -0.010
     - -0.003
   * - cascode_mirror_p_rout (MOhm)
     - 4806
     - 2108
     - 6817
     - 1440
     - 3965
   * - cascode_mirror_p_rout_si (MOhm)
     - 4806
     - 1282
     - 7899
     - 2195
     - 2949
   * - pair_n_slope (uS)
     - 18.73
     - 16.53
     - 20.79
     - 20.14
     - 16.97
   * - pair_n_cin (fF)
     - 70.34
     - 70.31
     - 70.40
     - 70.84
     - 69.84
   * - pair_n_cout (fF)
     - 11.14
     - 11.20
     - 11.11
     - 11.06
     - 11.22
   * - mirror_n_cin (fF)
     - 511.1
     - 506.6
     - 515.4
     - 513.9
     - 507.9
   * - mirror_n_cout (fF)
     - 66.7
     - 76.2
     - 62.4
     - 61.3
     - 77.3
   * - cascode_mirror_p_cin (fF)
     - 349.0
     - 355.5
     - 344.0
     - 349.4
     - 354.1
   * - cascode_mirror_p_cout (fF)
     - 45.3
     - 48.4
     - 44.5
     - 58.6
     - 44.1

The 40 offset samples at tt lie between minus 2.65 and 2.96 mV, with a standard deviation of 1.38 mV, so the mean plus and minus 3 sigma spans minus 3.90 to 4.39 mV. The G mismatch of two pairs spans minus 0.024 to 0.029 % by the same measure.

Misses
~~~~~~

mirror_n_va is not met at ss_hot (4.20 V) and sf_cold (12.25 V) against 12.9 V. The rows of nmos_min_f1 and nmos_min_f4 do not catch a doubled width. pair_n_g_mismatch cannot see current-factor mismatch, which the kit's models lack. No row holds G or G ro of the OTA yet. Each of these stands on signoff/pending.
