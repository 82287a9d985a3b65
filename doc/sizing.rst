Ladder sizing
=============

aaf1m simulates the doubly terminated fifth-order Butterworth LC ladder C1, L2, C3, L4, C5 with OTAs of one transconductance G. Each element of normalised value g becomes a capacitor of g G / (2 pi fc), and each inductor becomes a gyrator of four OTAs loaded by such a capacitor. ``precella.sizing`` computes these values, the differential pair's linear range and the ideal ladder against which every measured response of the filter is held. Its formulas are those of the lecture notes "Continuous-Time Integrated Filters" (sections on the large-signal analysis of the CMOS pair and on direct simulation of the RLC prototype).

Element values
--------------

At fc = 1 MHz and G = 10 uS the unit G / (2 pi fc) is 1.5915 pF. The values below are printed by ``python -m precella.sizing``.

.. list-table::
   :header-rows: 1
   :widths: 16 16 20 48

   * - Element
     - Normalised
     - Capacitance (pF)
     - Realised by
   * - C1
     - 0.618034
     - 0.9836
     - MiM arrays between n1p and n1n
   * - L2
     - 1.618034
     - 2.5752
     - gyrator capacitor on node x2
   * - C3
     - 2.000000
     - 3.1831
     - MiM arrays between n3p and n3n
   * - L4
     - 1.618034
     - 2.5752
     - gyrator capacitor on node x4
   * - C5
     - 0.618034
     - 0.9836
     - MiM arrays between outp and outn

These are the values before predistortion. The drawn value of each capacitor is its value here less the parasitic capacitance of its node, which the OTA bench and the extracted netlist supply.

Every capacitor uses one common MiM unit, a rectangle of at least 4 um on each side, because the kit's edge term spreads a 3 um unit by plus 18 and minus 16 %. Each capacitor is two antiparallel halves of an even number of units, because the array places each half's rows in common centroid. ``precella.sizing.mim_unit`` takes the sides on the 5 nm grid from 4 to 6 um, with the longer side at most 1.25 times the shorter, and picks the pair whose worst rounding error over the capacitors is least (ties go to the smaller unit). The unit's value is the kit model's nominal 2.0 fF/um2 times (w + 0.15 um) (l + 0.15 um). A common unit scales every capacitor alike at the cap corners, so the rounding errors hold at every corner.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Unit
     - 4.455 by 5.22 um, 49.458 fF
   * - Units a half
     - C1 and C5 10, L2 and L4 26, C3 32
   * - Rounding error
     - C1 and C5 plus 0.56 %, L2 and L4 minus 0.13 %, C3 minus 0.56 %

These values are those of ``python -m precella.sizing`` on the values before predistortion. Predistortion changes the values, and the unit is picked again from the predistorted ones.

OTA figures
-----------

The predistortion and the reference ladder take the OTA's figures at tt from precella/ota_tt.toml, a table that ``python -m precella.ota_table RUNDIR`` writes from the run folder of ``signoff run signoff/ota.toml`` (build/signoff/ota). The table names the configuration, the cell, the netlist (schematic or extracted) and the corner that it was taken from. It is taken from the OTA's schematic. The OTA is drawn and signed off after extraction, but aaf1m's schematic instantiates the schematic OTA, and a table taken from the extracted run would size the capacitors for wiring that the schematic filter does not have (the OTA document, section Results after extraction, and signoff/pending). The same command is run on the extracted OTA's run once aaf1m is simulated with its drawn cells.

.. list-table::
   :header-rows: 1
   :widths: 26 10 40 24

   * - Figure
     - Key
     - Source in the run
     - At tt on the schematic
   * - G
     - g_us
     - row ota_g in spec/values.csv
     - 8.8866 uS
   * - G ro
     - g_ro
     - row ota_g_ro
     - 664.1
   * - differential input capacitance
     - cin_ff
     - row ota_cin
     - 119.61 fF
   * - differential output capacitance
     - cout_ff
     - row ota_cout
     - 12.049 fF
   * - lag of G, as a delay
     - g_delay_ns
     - g_delay_ns as the ota_ac bench prints it at tt (spec/ota_ac/tt/run.log), because no row carries it
     - 4.638 ns

The values are those of ``signoff run signoff/ota.toml`` on this revision, which ended SIGNOFF OPEN with every open row on the pending list. The output conductance of each node is not in the table. It is derived as G / (G ro) for each OTA output on the node, and the 50 fF load on each output is a constant of the benches.

The generator refuses a run whose report is missing or whose verdict is other than PASS, OPEN or PARTIAL, a values file with another header, a line that does not parse, a row in another unit, at tt twice or not at all, rows from two netlists, and a lag printed other than once. It writes the table only. The unit tests lay out a run folder from the committed table's figures and hold the generator and the check to it, and the signoff-ota part of ``make test`` holds the table to a fresh run of the OTA's schematic at tt (``signoff sim signoff/ota.toml ota_ac --corner tt --schematic``, then ``python -m precella.ota_table --check build/signoff/ota.sim.ota_ac``). The check reads such a folder of ``signoff sim``, which has no report, and the generator never writes a table from one. Each figure may differ from the run by at most 1 % of the run's value, and the table must name the run's configuration and netlist, so a changed OTA schematic fails until the table is generated again.

Frequency window
----------------

The specification holds f-3dB between 0.70 and 1.40 MHz and the attenuation at 3 MHz at 40 dB or more. For the ideal ladder the attenuation at 3 MHz is 10 log10(1 + (3 MHz / fc)^10), which reaches 40 dB at fc = 1.1943 MHz, where f-3dB is 1.1938 MHz. The window that both rows leave is therefore 0.70 to 1.19 MHz. The ideal ladder at fc = 1 MHz reads an f-3dB of 0.9995 MHz (3 dB below the gain at 1 kHz, which is 6.02 dB below unity), 47.71 dB at 3 MHz and a flatness of 0.0040 dB to 0.5 MHz.

Finite OTA gain loads every node with G / (G ro) for each OTA output on it (three on node 1, two on each other node). The ladder model gives a passband loss of 0.95 dB at G ro = 50 and 0.16 dB at G ro = 300, the figures of the plan's accuracy budget.

Linear range
------------

For a square-law pair with half its tail current I in each device, the input at which one side takes the whole tail is VIDMAX = sqrt(2 I / K). The output current departs from its linear value by 1 % at 0.1995 VIDMAX, and the large-signal transconductance falls by 1 % at 0.1153 VIDMAX.

Comparison with the ideal ladder
--------------------------------

A measured response is held against the ideal ladder twice, from 1 kHz to 3 MHz, and each comparison fails when the magnitude differs by more than 1.0 dB or the phase by more than 10 degrees at any point.

.. list-table::
   :header-rows: 1
   :widths: 16 42 42

   * - Part
     - Compares
     - Catches
   * - circuit
     - the response against the ladder built from the capacitance of the netlist that was simulated, with the OTA's G, lag, output conductance and port capacitances
     - an OTA or a connection that does not behave as the ladder model
   * - shape
     - that ladder against the Butterworth prototype (0.618, 1.618, 2.000, 1.618, 0.618) at the ladder's common scale, with the same G, lag and output conductance
     - a capacitor of the wrong value or on the wrong node

The result of each figure is the larger of its two parts. The circuit part cannot see a capacitor error, because the simulated filter follows its own netlist, and the shape part takes the prototype values from ``butterworth(5)`` and never from the sizing path, so that an error in the element values or in the predistortion shows. The common scale is the geometric mean of each node's total (netlist, OTA ports and half the output load) over its prototype value. An error common to every capacitor moves the scale only, so it is left to the f-3dB row.

A response file holds three numeric columns, the frequency and either the real and imaginary part or the gain in dB and the phase in degrees. Lines that start with ``#`` or ``*`` are comments. A missing file, a line that is not three numbers, an empty file and fewer than 10 points in the band all fail.

Netlist capacitance
~~~~~~~~~~~~~~~~~~~

The capacitance of each ladder node is read by connection from the lines of the aaf1m subcircuit, never by instance name.

.. list-table::
   :header-rows: 1
   :widths: 20 30 50

   * - Node
     - Nets
     - Element
   * - 1
     - n1p, n1n
     - C1
   * - 2
     - x2p, x2n
     - gyrator capacitor of L2
   * - 3
     - n3p, n3n
     - C3
   * - 4
     - x4p, x4n
     - gyrator capacitor of L4
   * - 5
     - outp, outn
     - C5

A cap_mim_m3_1 unit counts with the kit model's nominal value, 2.0 fF/um2 times (w + 0.15 um) (l + 0.15 um), whichever way its plates face, so both antiparallel halves count. A C element counts with its value. A capacitor between the two nets of one node is floating. A capacitor from either net to any other net, including a net of another node, is grounded on that net. With Cp and Cn grounded on the two nets, the floating equivalent is C + (Cp + Cn) / 4, so a grounded capacitance equal on both nets counts at half. A net's pieces (n1p__1) count as the net. The OTAs and the bias block are read as instances only, and the capacitance inside them is left to the OTA's port figures.

The reading fails on a missing file, a missing aaf1m subcircuit, a subcircuit without ``.ends`` or defined twice, a C element that is not a name, two nets and a numeric value, a MiM unit without numeric w and l or with a multiplier other than 1, an instance in aaf1m of a subcircuit that holds MiM units, any other device or element on a ladder net, a resistor from a ladder net to another net, a control line inside aaf1m, and a node with no capacitance between its two nets.

Tolerance
~~~~~~~~~

The tolerance was set from the model's own cases, which ``python -m precella.sizing`` prints. Each case changes the capacitors of the ideal ladder at fc = 1 MHz and G = 10 uS.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Case
     - Against the nominal ladder (dB)
     - (degrees)
     - Shape (dB)
     - (degrees)
   * - one capacitor 2 % high or low, the worst of the ten
     - 0.290
     - 1.68
     - 0.152
     - 0.71
   * - every capacitor 2 % low
     - 0.877
     - 5.75
     - 0.000
     - 0.00
   * - C1 doubled
     - 5.518
     - 34.99
     - 4.368
     - 20.71
   * - C3 halved
     - 11.140
     - 67.03
     - 5.617
     - 28.26
   * - C1 and C3 swapped
     - 15.458
     - 79.19
     - 15.458
     - 79.19

Capacitor errors of 2 % pass and the three sizing and wiring errors fail by a wide margin. A common error of 2 % is close to the magnitude limit against the nominal ladder, because near 3 MHz the response falls at 100 dB a decade. The circuit part is therefore built with the values that were simulated, and never with the nominal ladder at another corner. The unit tests hold that the schematic's capacitors pass, and that a factor of 2 or 1/2 on one of them and every exchange of two unequal values fail in their own circuit. The exchange of L2 and C3, whose values differ by 24 %, fails closest to the limit. C1 and C5, like L2 and L4, share one prototype value, so their exchange changes nothing.

Worked examples
---------------

Each printed value of the lecture notes' calculation examples no. 1, 3, 6, 7 and 8 is recomputed along the notes' own path and held to one unit of its last printed digit, because the notes both round and truncate. Where the notes start from a rounded intermediate (the prototype as 0.618 and 1.618 in examples no. 6 and 7, as 0.7654 and 1.848 in example no. 8, C1 of example no. 3 as 16 times the printed C2, and the 1 % transconductance point as 0.11 times the printed VIDMAX), the module starts from it too and also gives the exact value. The values that the notes' path does not give, or that differ from the exact value by more than the printed precision, are below.

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - Value
     - Printed
     - Notes' path
     - Exact
     - Agrees
   * - example no. 8, C1 (pF)
     - 674.85
     - 674.05
     - 674.08
     - no
   * - example no. 3, C1 (fF)
     - 1273.12
     - 1273.12
     - 1273.24
     - on the notes' path
   * - example no. 8, C2 (pF)
     - 139.58
     - 139.59
     - 139.61
     - on the notes' path
   * - example no. 8, C3 (pF)
     - 279.18
     - 279.18
     - 279.21
     - on the notes' path
   * - example no. 8, C4 (pF)
     - 337.02
     - 337.02
     - 337.04
     - on the notes' path
   * - example no. 1, 1 % transconductance error (V)
     - 0.0695
     - 0.0695
     - 0.0729
     - on the notes' path

C1 of example no. 8 is 2 / 0.7654 times 257.96 pF, which is 674.05 pF, so the printed 674.85 pF is compared only and never used. The exact 1 % transconductance point of example no. 1 lies 4.9 % above the printed one, because the notes round 0.1153 VIDMAX to 0.11.
