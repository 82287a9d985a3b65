Primitive cells
===============

The primitive cells are the devices, the input pair and the two mirrors from which the OTA of aaf1m is built. Every device is a thick-oxide sky130_fd_pr__nfet_g5v0d10v5 (nmos) or sky130_fd_pr__pfet_g5v0d10v5 (pmos), and every finger is one instance with its own w and l in um, with no m= and no nf=. The schematics are in cells/CELL.spice, one subcircuit a file, written apart from the layout. The testbenches are in benches/, and signoff/primitives.toml holds one bench and one specification row for each cell.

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
     - nmos 1:1, 4 fingers of W 2, L 4 for the diode and for the output; 2 dummies on vss
   * - cascode_mirror_p
     - in out vdd
     - pmos, 4 fingers of W 2, L 4 for each of m1 to m4 (m1 and m2 at vdd, cascodes m3 and m4 on inner nets a and b); 2 dummies on vdd, 4 on a, 2 on b

The body of an nmos is the substrate ring (b or vss) and that of a pmos the n-well ring (b or vdd). Dummies have drain, gate and source on one net, so LVS drops them on both sides, and they stay in the schematics for their capacitance.

Operating point of the benches
------------------------------

Every bench biases its cell as the OTA does. An input device carries 2.8 uA, and an OTA's tail carries 5.6 uA of the 11.8 uA that the current budget leaves for each OTA with its CMFB (design review, finding C3). The input common mode is VDD/2, as finding C1 of the design review sets it, and the output common mode VCM, which is not chosen yet, is taken as VDD/2 too.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Bench
     - Bias
   * - CELL_id (8 devices)
     - The gate is driven by one diode-connected kit finger of the cell's own size that carries 1.4 uA per square (1.176 uA for W 0.42, L 0.5 and 1.75 uA for W 5, L 4). Source and body are on their rail, and the drain is held at VDD/2. For a pmos the magnitude is printed.
   * - mirror_n_ratio
     - 5.6 uA into in. The output is the common source of eight kit fingers of W 1.5, L 8 with their gates at VDD/2, which is where the input pair puts the tail.
   * - cascode_mirror_p_ratio
     - 2.8 uA out of in, which is one load branch. The output is held at VDD/2.
   * - pair_n_offset
     - 5.6 uA ideal tail, both drains held at VDD/2, common mode at VDD/2. A behavioural source steers the differential input until both drain currents are equal, and that input is printed.

The gate of a device cell comes from a finger of its own size because the corners of the kit move short and long devices apart. In a scratch copy of its bench with the gate driven from four fingers of W 2, L 4 at 2.8 uA instead, the same command gave nmos_min_f1 1.39 uA at fs_hot and 8.88 uA at sf_cold (3.76 uA at tt), a spread of 6.4 that says nothing about the drawn cell. With the gate from its own size, the figure departs from the nominal only through the drain voltage on the schematic, so the row mainly tests the drawn device after extraction.

Limits
------

.. list-table::
   :header-rows: 1
   :widths: 30 34 12 12 12

   * - Row
     - Figure
     - Min
     - Max
     - Unit
   * - nmos_min_f1_id
     - nmos_min_f1_id.id_ua
     - 1.14
     - 2.26
     - uA
   * - nmos_min_f4_id
     - nmos_min_f4_id.id_ua
     - 4.53
     - 9.04
     - uA
   * - nmos_large_f1_id
     - nmos_large_f1_id.id_ua
     - 1.25
     - 2.48
     - uA
   * - nmos_large_f4_id
     - nmos_large_f4_id.id_ua
     - 4.98
     - 9.94
     - uA
   * - pmos_min_f1_id
     - pmos_min_f1_id.id_ua
     - 0.915
     - 1.82
     - uA
   * - pmos_min_f4_id
     - pmos_min_f4_id.id_ua
     - 3.66
     - 7.31
     - uA
   * - pmos_large_f1_id
     - pmos_large_f1_id.id_ua
     - 1.25
     - 2.49
     - uA
   * - pmos_large_f4_id
     - pmos_large_f4_id.id_ua
     - 4.99
     - 9.96
     - uA
   * - mirror_n_ratio
     - mirror_n_ratio.ratio_error_pct
     - -5
     - 5
     - %
   * - cascode_mirror_p_ratio
     - cascode_mirror_p_ratio.ratio_error_pct
     - -5
     - 5
     - %
   * - pair_n_offset (40 samples, every sample)
     - pair_n_offset.offset_mv
     - -24
     - 24
     - mV

Every row applies at all five corners of the file. The offset row is judged on 40 fixed-seed mismatch samples at tt.

Device current
~~~~~~~~~~~~~~

The nominal current of a device cell is its current at tt on the schematic, which is the value the OTA design takes from the kit's model at this bias. It is not the number of fingers times the reference finger's current, because the cell's drain sits at VDD/2 and the reference's at its own gate voltage, and a short channel conducts more at the higher drain voltage (1.36 times for the 0.5 um nfet at tt). G is half the gm of an input device and follows the square root of its current. The filter's window of 0.70 to 1.19 MHz around the 0.91 MHz of tt therefore tolerates a current of 0.59 to 1.71 times its nominal at most, and only if nothing else moved. The row uses a narrower window, from the nominal divided by the square root of 2 to the nominal times the square root of 2, rounded inwards to three digits, so that a drawn width halved or doubled falls outside it at tt wherever the current follows the width. The width of the window is a judgement set by that factor-of-2 rule, and the OTA's need only bounds it.

The first form of these rows took the nominal as fingers times the reference current. It put the minimum nfet cells 1.09 times over their upper limit at ff_cold on the schematic, through the drain-voltage effect above and not through any fault of the cell, and so it was replaced by the tt value before any row gated CI. The finding stands as a design rule: a minimum-length nfet is not used to copy a current at the OTA's drain voltage.

The factor of 2 was tried on a scratch copy of the project with the finger width of every device cell doubled and halved, using the same command at tt. Every changed cell falls outside its row except nmos_min_f1 and nmos_min_f4 with the width doubled. The minimum cells cannot be simulated at W 0.21, which the kit has no model for, so their run fails.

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

The minimum nfet cells with the width doubled gain only 20 %, because at the same gate voltage a 0.84 um nfet finger of L 0.5 carries about 1.7 times less current per um than the 0.42 um reference in the kit's model. They read 1.911 and 7.644 uA, inside their rows, so these two rows do not catch a doubled width. The row is not narrowed to catch it, because its limit would then be set by the simulated corners alone. LVS compares every device width within 1 %, so a drawn width error is still found there, and the miss is listed here.

Mirror ratio
~~~~~~~~~~~~

mirror_n is the OTA's tail, and G follows the square root of the tail current, so a ratio error of e moves G and f-3dB by about e/2. The passive corners leave about 5 % of f-3dB margin to the window (0.74 against 0.70 MHz and 1.13 against 1.19 MHz in the hand estimates of the plan). The row gives half of that margin to the tail mirror, so e/2 is at most 2.5 % and e at most 5 %. The half split is a judgement.

cascode_mirror_p is the OTA's load. Its ratio error does not change G, and it appears as a common-mode current that the CMFB must cancel. The CMFB is not designed yet, so its correction range is not known. The row allows the same 5 % as the tail mirror, which asks the CMFB to cover at most 10 % of the branch current when the two errors have opposite signs. This limit is a judgement. Note that this row does not measure the output resistance, which sets G ro (at least 300 at every corner); no primitive row covers G ro.

Input pair offset
~~~~~~~~~~~~~~~~~

A DC differential voltage v at the input of a square-law pair lowers its small-signal G by about 0.75 (v/VIDMAX)^2, which gives the sizing module's 1 % near 0.11 VIDMAX. The DC gain of the filter is Gin/(Gs + Gl), so a G lost in one cell is a DC gain error, and the budget is 0.2 dB (2.3 %) at 3 sigma. The row gives half of it, 1.15 %, to this effect and leaves the rest to the mismatch of the current factor and of the tail. The DC input of a cell is taken as twice its own offset, because the node it reads also carries the offsets of the cells that drive it. Both the half split and the factor of 2 are judgements. With the plan's overdrive of 0.28 V, VIDMAX is 0.396 V, so 2 Vos must stay under 0.396 V times the square root of 0.0115/0.75, which is 49 mV, and Vos under 24.5 mV. The limit is 24 mV, and every one of the 40 samples must lie inside it. The limit scales with the pair's overdrive, so a pair that runs below 0.28 V needs a proportionally tighter row.

Results on the schematic
------------------------

Each value was made by ``signoff sim signoff/primitives.toml BENCH --schematic --corner CORNER``, one command for each bench and corner, on the schematics and benches of this revision. The figures on the extracted layouts are in the report of ``signoff run signoff/primitives.toml`` (build/signoff/primitives/report.json), which CI makes on every run.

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
     - 7.039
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
     - -2.61
     - -4.87
     - -1.75
     - -3.80
     - -1.77
   * - cascode_mirror_p_ratio (%)
     - -0.0083
     - -0.021
     - -0.0063
     - -0.099
     - -0.0048
   * - pair_n_offset (mV), 40 samples
     - -3.52 to 4.65, sigma 1.66
     -
     -
     -
     -

The pair row was run with ``--samples 40 --corner tt``, as its specification row is judged. mirror_n comes within 0.13 % of its limit at ss_hot, where the input pair's common source sits lowest and the output of the mirror has the least drain voltage. The tail of the OTA will need a mirror with a lower saturation voltage than this sweep cell, or a higher input common mode, which the OTA study decides.

Misses
~~~~~~

Every row is met on the schematic at every corner. The rows of nmos_min_f1 and nmos_min_f4 do not catch a doubled width, as described under Device current. No row measures the output resistance of a mirror or the gm of the pair, so G ro and G are not covered by the primitive rows. The benches use a fixed 2.8 uA at every corner, so the rise of the PTAT current with temperature is not in these figures.
