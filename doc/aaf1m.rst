aaf1m
=====

aaf1m is the fifth-order Butterworth anti-alias filter of the first release: the doubly terminated LC ladder C1, L2, C3, L4, C5 simulated by eleven OTAs and five floating capacitors, with the bias block that feeds them. cells/aaf1m_cells.py writes its schematic, cells/aaf1m.spice, from the sizing module, and signoff/aaf1m.toml judges it on the schematic at the specification's seven corners. The layout is not drawn yet.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Port
     - Connection
   * - inp, inn
     - differential input, at the front end's common mode VDD/2
   * - outp, outn
     - differential output, at VCM, each loaded by 50 fF in every bench
   * - vdd, vss
     - supply, 3.0 to 3.6 V

Ladder
------

Each OTA adds or takes G times the voltage of the node it reads at the node it drives. Gin turns the input into the current G vin at node 1, Gs and Gl are the terminations, and G2a to G2d and G4a to G4d are the gyrators of L2 and L4, whose capacitors sit on the nodes x2 and x4.

.. list-table::
   :header-rows: 1
   :widths: 16 22 22 40

   * - OTA
     - Reads
     - Drives
     - Sense
   * - Gin
     - inp, inn
     - node 1
     - adds
   * - Gs
     - node 1
     - node 1
     - takes (termination)
   * - G2a, G2d
     - node 1, x2
     - x2, node 3
     - adds
   * - G2b, G2c
     - node 3, x2
     - x2, node 1
     - takes
   * - G4a, G4d
     - node 3, x4
     - x4, node 5
     - adds
   * - G4b, G4c
     - node 5, x4
     - x4, node 3
     - takes
   * - Gl
     - node 5
     - node 5
     - takes (termination)

Capacitors
----------

The ladder values are those of the sizing module at fc = 1 MHz and G = 10 uS. Each is predistorted by the parasitics of its node: the differential input capacitance of the OTAs that read the node (119.61 fF), the differential output capacitance of those that drive it (12.049 fF), half of the 50 fF load on node 5, half of the common-mode load on the node (section Common-mode load), and half of the bottom plate that each net of the capacitor carries, from the MiM array generator's figures. The OTA's figures are those of the sizing module's table, taken from the OTA's sign-off run at tt (Ladder sizing, section OTA figures). The sizing module then picks one common unit, 4.555 by 5.275 um (51.05 fF at the kit model's 2 fF/um2 over the sides widened by 0.15 um), with an even count for each half, and refuses a configuration in which a capacitor keeps less than one unit a half after its parasitics. At fc = 1 MHz and G = 10 uS the worst rounding is 1.75 %, and the refusal comes at about 0.42 of aaf1m's capacitor values, so another configuration can round worse than 2 % well before it is refused (tests/test_sizing.py holds both). Many units round the five capacitors to within 0.002 % of the same worst error (1.753 to 1.755 %, from 4.51 by 5.33 to 4.865 by 4.94 um), so the unit's sides follow the OTA's figures in their fifth digit. A change of 0.01 % in the input capacitance gives 4.59 by 5.235 um, with the same counts, and every array is then drawn again. This is a listed miss (tests/test_aaf1m.py, an expected failure).

.. list-table::
   :header-rows: 1
   :widths: 11 13 13 14 12 13 11 13

   * - Element
     - Ladder (fF)
     - Ports (fF)
     - Common-mode load (fF)
     - Plate (fF)
     - Drawn (fF)
     - Units a half
     - Rounding
   * - C1
     - 983.6
     - 275.4
     - 103.3
     - 5.79
     - 602.0
     - 6
     - plus 1.75 %
   * - L2
     - 2575.2
     - 263.3
     - 68.9
     - 19.18
     - 2233.4
     - 22
     - plus 0.57 %
   * - C3
     - 3183.1
     - 263.3
     - 68.9
     - 24.97
     - 2838.4
     - 28
     - plus 0.72 %
   * - L4
     - 2575.2
     - 263.3
     - 68.9
     - 19.18
     - 2233.4
     - 22
     - plus 0.57 %
   * - C5
     - 983.6
     - 288.3
     - 68.9
     - 5.79
     - 623.5
     - 6
     - minus 1.75 %

The schematic holds no bottom plates, which only the layout will add, so the schematic's capacitors are about 0.5 % short of the predistorted values at the plates' share.

Common-mode load
----------------

Every ladder capacitor is floating, so it loads no common mode, and the common-mode loops of the OTAs that drive a node see only the device capacitance on each net, about 70 fF. The cmfb bench (Common-mode feedback bench) breaks the loops of every OTA on one node together and found 19 to 36 degrees of phase margin at node 1 and the inner nodes on the schematic as first drawn (crossover 20 to 35 MHz), and 45 to 66 degrees at the output, where the 50 fF load sits. Each net of every node therefore carries a common-mode load of cap_mim_m3_1 units of 4 by 4 um (34.45 fF each) from the net to vss, top plate on the net, two units for every OTA that drives the node: 6 units a net on node 1 (Gin, Gs, G2c) and 4 on x2, node 3, x4 and the output. A grounded capacitance C on each net counts as C/2 of floating capacitance for the differential signal, so the predistortion takes it off the floating arrays and the ladder is unchanged. The unit is fixed rather than the common unit of the arrays, because the common unit moves with the predistortion that depends on it. Its size was picked from square sides of 4.0 to 6.0 um for the least rounding of the arrays (1.75 % at 4 um), and three units a driver round no better than 3.4 %.

Other changes were tried first, each with the cmfb bench on a copy of the schematic (``signoff sim`` of the cmfb bench at the corners named), and the OTA itself is unchanged:

.. list-table::
   :header-rows: 1
   :widths: 46 18 36

   * - Change
     - Least margin (deg)
     - Why it was not kept
   * - sense devices L 4 or L 2 (W 0.75 and 0.42)
     - 15.3 and 8.9 at tt
     - the sense pair's gm rises and the crossover with it
   * - cascodes W 2, L 1
     - 25.0 at tt
     - with the caps of the rows below, the loop turns positive feedback at ss_hot
   * - load sources and diode W 1, L 1 with cascodes W 2, L 1
     - 44.2 at fs_hot
     - under 45 degrees before any layout capacitance
   * - load sources and diode W 0.75, L 0.75 with cascodes W 2, L 1
     - 49.5 at fs_hot
     - the output common mode under mismatch spreads from minus 117 to plus 52 mV, and cm_conversion_mc reads 19.9 mV/V against its 16 mV/V
   * - 30 to 60 fF on each OTA output inside the cell
     - 45.8 to 57.9
     - the OTA's row ota_cout holds its differential output capacitance at 20 fF, which 15 to 30 fF more would break

The sensitivities at tt on the first schematic were about minus 2 degrees for 10 fF more on cmd, minus 5 degrees for 10 fF on each cascode node (sp, sn) and minus 2.4 degrees for 10 fF on each sense tail, so the cascode node's pole sets the margin once the crossover is near 30 MHz. The common-mode load moves the crossover to 8.5 to 13.9 MHz instead, where those poles cost less.

With the load, ``signoff run signoff/aaf1m.toml`` on the schematic of this revision reads the least margin of every node at every corner from 49.96 degrees (rc_fast, node x4) to 57.0 degrees (rc_slow), crossover 9.0 to 14.2 MHz. The own row cm_margin holds 45 degrees at every corner. The stretch row cmfb_pm's 60 degrees is missed at every corner. When the load was set, the same run read 57.7 to 64.1 degrees. The OTA's schematic has since taken the layout's dummies, which sit on tailc, taild, sp and sn and add their capacitance there (the OTA document, section Common-mode loops with the drawn OTA). The same bench on a copy of that earlier schematic with 10 fF more on cmd and 5 fF more on each cascode node, an allowance for the layout's wiring, read 53.0 degrees at rc_fast and 55.9 to 60.2 degrees at the other corners, and the drawn OTA needs more (the OTA document). A planted fault (cmfb_half_margin) adds 150 fF to each cascode node and takes the margin to about 33 degrees at tt, which the row cm_margin and the settle check must both catch.

Benches and results
-------------------

The benches drive the input at VDD/2, the front end's common mode, and load each output with 50 fF. ac reads f-3dB, the attenuation at 3 MHz and the flatness to 0.5 MHz against minus 6.02 dB, noise integrates the differential output noise from 1 kHz to 1 MHz, hd3 takes the third harmonic of a 100 kHz sine of 100 mVpp differential by a discrete Fourier sum over ten periods, op reads the supply current, mc reads f-3dB and the output common mode under mismatch, and psrr the ratio of the differential gain to that from VDD at 10 kHz.

The tables below come from ``signoff run signoff/aaf1m.toml`` of this revision, on the schematic. doc/results_table.py writes them from build/signoff/aaf1m/spec/values.csv of that run.

.. include:: aaf1m_results.rst

psrr reads 224 to 240 dB in this run, which is the symmetry of the schematic and the rounding of ngspice, not a rejection figure, and no run reads it under mismatch (signoff/pending, miss:psrr-symmetry). The output common mode under mismatch reads minus 37.4 to plus 17.4 mV over the 40 samples of this run, against the stretch row's 50 mV, most of it the mismatch of the small load sources (W 2, L 2) that the CMFB mirrors. The phase margin of the parallel CMFB loops comes from the cmfb bench (the Common-mode feedback bench document), whose rows cm_margin and cmfb_pm are not in the tables above, and the settle check's common-mode steps at every node test the same loops in the time domain.

Common mode of the ladder nodes
-------------------------------

Every figure above reads the difference of the two halves of a node, and the settle check kicks both halves of a node alike, so neither sees an OTA that turns differential signal into common mode. The ac bench and the mc bench therefore also read the common mode of each ladder node (node 1, x2, node 3, x4 and the output) for 1 V of differential input, and print the largest over the nodes and over the band as cm_per_dm_mv, in mV per V. The ac bench takes the band from 1 kHz to 3 MHz and the mc bench from 10 kHz to 3 MHz, the band of its own sweep.

The symmetric schematic reads about 3e-9 mV/V at every corner, which is the rounding of ngspice, so the limit comes from mismatch. Over the 40 fixed-seed samples at tt (``signoff sim signoff/aaf1m.toml ac --schematic --samples 40``) the figure read 1.92 to 7.86 mV/V before the bias was re-centred, with a standard deviation of 1.33 mV/V, and node 1 held the worst sample. The mc bench of this revision's signoff run reads 1.45 to 6.18 mV/V. The rows cm_conversion (ac, every corner) and cm_conversion_mc (mc, the 40 samples) hold it at 16 mV/V, twice the worst sample, so that a larger population keeps its yield. An OTA whose common-mode feedback senses one output on both of its sense pairs, placed as G2a, reads 220.7 mV/V at x2 at tt, 14 times the limit.

Comparison with the ideal ladder
--------------------------------

The ac bench writes its response, and ``python3 -m precella.sizing compare`` holds it against the ideal ladder (Ladder sizing, section Comparison with the ideal ladder). The ladder is built from the capacitance of the netlist that the run simulated, which the run folder holds as cells.spice (the schematic now, the extracted netlist once the layout exists), and from the OTA's G, its output conductance from G ro and its port capacitances at tt. The OTA's G lags by a delay of 4.64 ns at tt (the drain's share of the 12 um channel's charge gives G (1 - j omega 4.64 ns), 1.7 degrees at 1 MHz), which ota_ac prints as g_delay_ns. Through five nodes the lag adds up to about 25 degrees at 3 MHz and 1.2 dB near 1 MHz in the ladder model, so the reference counts it. The same ladder is then held against the Butterworth prototype at the ladder's own common scale, which catches a capacitor of the wrong value or on the wrong node.

The figures below are those that the comparison printed at tt in ``signoff run signoff/aaf1m.toml`` on this revision. Each node holds its floating arrays and, on each net, its common-mode load, which counts at half its value.

.. list-table::
   :header-rows: 1
   :widths: 10 15 15 15 15 15 15

   * - Node
     - Floating (fF)
     - Grounded a net (fF)
     - Equivalent (fF)
     - OTAs and load (fF)
     - Total (fF)
     - Prototype (fF)
   * - 1
     - 612.59
     - 206.67
     - 715.93
     - 275.37
     - 991.3
     - 983.3
   * - 2
     - 2246.17
     - 137.78
     - 2315.06
     - 263.32
     - 2578.4
     - 2574.4
   * - 3
     - 2858.76
     - 137.78
     - 2927.65
     - 263.32
     - 3191.0
     - 3182.2
   * - 4
     - 2246.17
     - 137.78
     - 2315.06
     - 263.32
     - 2578.4
     - 2574.4
   * - 5
     - 612.59
     - 137.78
     - 681.48
     - 288.32
     - 969.8
     - 983.3

The common scale is 1591.1 fF. The schematic differs from its ladder by at most 0.056 dB and 0.85 degrees from 1 kHz to 3 MHz (ladder_circuit_db and ladder_circuit_deg), and the ladder differs from the prototype by at most 0.081 dB and 0.38 degrees (ladder_shape_db and ladder_shape_deg). The rows ladder_db and ladder_deg take the larger part of each pair, 0.081 dB and 0.85 degrees, and hold them to the comparison's 1 dB and 10 degrees at tt. The shape part alone is also held by the rows ladder_shape_db and ladder_shape_deg to 0.75 dB and 3.5 degrees, because the comparison's 1 dB passes L2 exchanged with C3 (0.93 dB). Rounding of 2 % on every capacitor in its worst pattern reads 0.59 dB and 2.85 degrees, which the tighter limits still pass. At rc_slow and rc_fast the circuit part reads about 10 dB, because the reference holds the MiM model's nominal value and the OTA's figures at tt, so no row reads the comparison there.

Faults
------

Each fault is a patch in tests/faults whose first lines say it is a deliberate test bug, and the faults check of the signoff run applies it to a copy of the project and rebuilds the schematics.

.. list-table::
   :header-rows: 1
   :widths: 24 36 40

   * - Fault
     - Patch
     - Caught by
   * - termination_half_g
     - Gl drawn from an OTA with half its input fingers and half its tail
     - spec flatness (2.48 dB at tt in a single run)
   * - c3_halved_f3db, c3_halved_atten, c3_halved_ladder
     - C3 drawn with half its units
     - spec f3db and atten_3mhz at rc_fast (1.556 MHz and 36.0 dB in single runs of the ac bench on a patched copy) and ladder_db at tt (5.45 dB, the shape part); at tt f3db (1.213 MHz) and the attenuation (46.7 dB) still pass
   * - cmfb_half_margin
     - 150 fF on each cascode node of the OTA (sp, sn)
     - spec cm_margin (32.96 degrees at tt, 27.53 at rc_fast and 34.22 at ss_hot in single runs of the cmfb bench on a patched copy, against 45); tests/test_settle.py holds that the settle check's step at x2 fails its window at tt on the same patch
   * - cmfb_one_sided
     - G2a drawn from an OTA whose common-mode feedback senses outp on both sense pairs
     - spec cm_conversion (220.7 mV/V at x2 at tt in a single run of the ac bench, against 16 mV/V), where the same run met every other row of the ac bench, the ladder comparison of that time included (0.037 dB)
   * - c1_c3_exchanged
     - the sizing module exchanges the ladder values of C1 and C3
     - spec ladder_db at tt (22.5 dB from the shape part, while the circuit part reads 0.474 dB, in a single run of the ac bench at tt on a patched copy); f3db (0.617 MHz) and flatness (1.57 dB) also miss at tt

Passive margin
--------------

The passive corners fill the window from both sides. The bias block's output mirror ratio (19/9 at the time) was picked from runs of the ac bench at rc_slow and rc_fast before the common-mode load, so that the margins were equal: f-3dB at rc_slow sat 3.3 % above 0.70 MHz (0.7231 MHz), and the attenuation at rc_fast 1.38 dB above 40 dB, which at 100 dB a decade is 3.2 % of frequency. The ratios 9/4, 11/5, 13/6 and 17/8 gave 6.2 % and 0.8 %, 5.0 % and 1.7 %, 4.4 % and 2.3 %, and 3.6 % and 3.0 %. The common-mode load's rounding then moved the corner about 0.5 % lower (0.7194 MHz at rc_slow, 2.8 % of margin, and 41.87 dB at rc_fast, 4.4 % of frequency). The corner study (section Crossings) re-centred the bias with K of 33/4 and an output mirror of 17/8 for the grid's temperature ends, not for the locked corners, and the ac bench on the schematic (``signoff sim signoff/aaf1m.toml ac --schematic``, this revision) reads 0.7264 MHz at rc_slow (3.8 % of margin) and 41.48 dB at rc_fast (3.4 % of frequency).

Crossings
---------

``make crossings`` runs the ac bench on the schematic at every combination of the five processes, 3.0 and 3.6 V, minus 40, 27 and 125 C, and the passives typical, low and high (res and cap together, as the kit pairs them), in three models of the bias block's PTAT resistor: the sign-off's models, which hold res_xhigh_po flat in temperature (flat), one plain resistor with the combined model card's tc1 of minus 2.47e-3 and tc2 of 2.7e-6 about 25 C (card, the thermal bench's resistor), and one with the libs.tech model set's smaller tc1 of minus 1.47e-3 and tc2 of 2.7e-6 about 27 C (libs). ``precella.crossings`` writes the decks from benches/ac.sp, reads both sets of coefficients from the kit's model files, and fails when a card or libs case misses. The flat cases are printed and counted, and the rows f3db_rc_temp and atten_rc_temp of signoff/aaf1m.toml hold the sign-off's models at the passive corners at minus 40 and 125 C.

The 270 cases of the last run (``make crossings`` on this revision, 635 s on four workers) are in doc/crossings_results.rst, misses in bold. The run before the bias was re-centred (below) is given beside it.

.. list-table::
   :header-rows: 1
   :widths: 14 28 28 30

   * - Resistor
     - f-3dB, least to greatest (MHz)
     - Least attenuation at 3 MHz (dB)
     - Cases that miss, of 90
   * - flat, before
     - 0.6534 (ss, 3.0 V, 125 C, high) to 1.2976
     - 38.14 (ff, 3.6 V, minus 40 C, low)
     - 16
   * - flat
     - 0.6592 to 1.3093
     - 37.75 (ff, 3.6 V, minus 40 C, low)
     - 19
   * - card, before
     - 0.7126 (ss, 3.0 V, minus 40 C, high) to 1.2011
     - 41.33 (ff, 3.6 V, 125 C, low)
     - 0
   * - card
     - 0.7194 (ss, 3.0 V, minus 40 C, high) to 1.2116
     - 40.95 (ff, 3.6 V, 125 C, low)
     - 0
   * - libs, before
     - 0.6946 (ss, 3.0 V, 125 C, high) to 1.2302
     - 40.46 (ff, 3.6 V, minus 40 C, low)
     - 1
   * - libs
     - 0.7008 (ss, 3.0 V, 125 C, high) to 1.2412
     - 40.07 (ff, 3.6 V, minus 40 C, low)
     - 0

Every flat miss lies at minus 40 or 125 C, none at 27 C, where the plain resistor equals the kit's segments, and the card case of the same process, supply, temperature and passives holds at every one of them. The flat resistor alone therefore explains the misses of the sign-off's models, and the rows that read them stand on signoff/pending with reasons that start with 'tool:'. The libs.tech coefficient takes the whole window: its spread of f-3dB is 1.77 from end to end with the attenuation's end at 1.24 MHz, where the lower end has 0.14 % and the upper 0.08 dB to spare.

With the OTA and bias block that Magic extracts from their drawn layouts in place of the schematic's, the libs.tech cases at 125 C with the passives high fail f-3dB (ss at 3.0 and 3.6 V, tt and fs at 3.0 V), because the extracted ports load the ladder nodes beyond the predistortion.

.. include:: crossings_results.rst

Frequency budget
~~~~~~~~~~~~~~~~

The attenuation row leaves 0.70 to 1.19 MHz for an ideal ladder (a ratio of 1.70), the MiM spread of the passive corners takes a ratio of 1.37 of it, and G's spread over process, supply, temperature and resistor must fit in the remaining 1.25. The same run measures G of one OTA in the filter's bias (the thermal bench's deck, capacitors typical) with each factor moved alone about tt, 3.3 V, 27 C and the nominal resistor:

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 16 16 24

   * - Resistor
     - Process
     - Supply
     - Temperature
     - Resistor spread
     - Product against 1.25
   * - flat
     - 1.032
     - 1.024
     - 1.202
     - 1.165
     - 1.480
   * - card
     - 1.032
     - 1.024
     - 1.019
     - 1.165
     - 1.255
   * - libs
     - 1.032
     - 1.024
     - 1.071
     - 1.165
     - 1.319

The product takes every factor at its end together, which no case of the grid does, so it overstates the spread. The grid itself reads 1.68 from end to end with the card's coefficients, inside the window of 1.70, and the OTA's lag lets the attenuation hold to 1.21 MHz. The resistor's process spread of plus and minus 15 % alone takes 1.165 of the 1.25, because G follows about the square root of the PTAT current. With the card's coefficients G drifts by 1.9 % over temperature, as the plan expects, and with the libs.tech coefficient by 7.1 %.

Attempts
~~~~~~~~

The card's coefficients missed no case and the flat misses are the resistor's, so no design change was required. The one libs case that missed (0.6946 MHz at ss, 3.0 V, 125 C with the passives high) asked for a re-centred tt point, and four were tried on copies of the schematic at the six extreme cases of each resistor (ss and 3.0 V with the passives high, ff and 3.6 V with the passives low, each at minus 40, 27 and 125 C), the kept one on the whole grid. The locked corners (``signoff sim signoff/aaf1m.toml ac --schematic``, on a copy of the schematic for each change) hold for every change:

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Change
     - card: least f-3dB, least attenuation
     - libs: least f-3dB, least attenuation
     - Locked corners: f-3dB, least attenuation
     - Verdict
   * - none (K of 32/4, output mirror 19/9, PTAT segments of l = 5)
     - 0.7126 MHz, 41.33 dB
     - 0.6946 MHz, 40.46 dB
     - 0.7194 to 1.189 MHz, 41.87 dB
     - the libs f-3dB misses
   * - PTAT segments of l = 4.9 instead of 5 (2.0 % more current)
     - 0.7205 MHz, 40.91 dB
     - 0.7015 MHz, 40.01 dB
     - 0.7270 to 1.2014 MHz, 41.43 dB
     - holds with 0.01 dB; moves the resistor away from the res_ptat primitive
   * - PTAT segments of l = 4.85
     - 0.7246 MHz, 40.70 dB
     - 0.7050 MHz, 39.78 dB
     - 0.7309 to 1.2075 MHz, 41.21 dB
     - the libs attenuation misses
   * - output mirror 28/13 instead of 19/9 (2.0 % more current)
     - 0.7232 MHz, 40.75 dB
     - 0.7036 MHz, 39.78 dB
     - 0.7294 to 1.2068 MHz, 41.23 dB
     - the libs attenuation misses
   * - K of 33/4 instead of 32/4 and the output mirror 17/8 (2.2 % more current, kept)
     - 0.7198 MHz, 40.95 dB
     - 0.7010 MHz, 40.08 dB
     - 0.7264 to 1.1999 MHz, 41.48 dB
     - holds in both models

The kept point moves f-3dB up by 1.0 % at every corner for 2.2 % more bias current. A bias whose temperature law is steeper than PTAT would flatten G with the libs.tech coefficient and tilt it by as much the other way with the card's, so no such change was tried. The two sets of the kit disagree by 5 % of G at 125 C, and the schematic holds both, while with the extracted OTA and bias block the libs.tech set fails f-3dB at 125 C with the passives high.

Trim
~~~~

The bias-current trim of the next release is not built. To bring every case of the grid inside the window in all three models, the worst flat cases ask for 6.1 % more f-3dB at the low end and 5.0 % less at the high end, and the narrowest window of any single case is 70 % wide. A trim of plus and minus 8 % of f-3dB, about plus and minus 18 % of the bias current at 1.0 % of f-3dB for 2.2 % of current, in steps of 2 % of f-3dB (9 codes, four bits) leaves every trimmed case within 1 % of its target, so the window's margin after trim is set by the trim step and the test's measurement, not by temperature.

Crossings of the shortest bench, once
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Before the crossing grid existed, the ac bench was run once at four crossing corners with ``signoff sim --schematic`` on a scratch configuration that is not kept (ss at minus 40 C and 3.0 V, ff at 125 C and 3.0 V, ss at 27 C and 3.0 V with the passives low, ff at 27 C and 3.6 V with the passives high), on the design before the common-mode load. Every row held there. The grid above contains those four combinations and supersedes them.
