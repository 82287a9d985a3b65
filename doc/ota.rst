OTA and bias block
==================

Every transconductor of aaf1m is one cell, ``ota``, a fully differential single-stage OTA with its own common-mode feedback, and one block, ``bias``, feeds all eleven. Both are schematics of kit devices, written by cells/ota_cells.py into cells/ota.spice and cells/bias.spice, and both are drawn from the library's primitives by precella/blocks/ota.py and precella/blocks/bias.py. signoff/ota.toml judges their rows at the specification's seven corners on the netlists extracted from the layouts.

OTA
---

An nmos input pair with its body on its common source drives the two outputs, each loaded by a cascoded pmos current source. G is half the transconductance of one input device, the differential current through a floating load for a unit differential input. Two nmos pairs sense the outputs against vcm, one pair for each output, and the current of their vcm-side devices sets the load through a pmos diode. A rise of the outputs' common mode takes current from that diode, so the loads deliver less and the outputs fall. One bias current from the bias block (1.316 uA at tt) enters an nmos diode, and the tail, the two sensing pairs' tails and the cascode bias are copies of it.

.. list-table::
   :header-rows: 1
   :widths: 26 16 12 16 30

   * - Devices
     - W/L (um)
     - Fingers
     - Current at tt
     - Role
   * - A, B
     - 2.25/12
     - 4 each
     - 2.6 uA each
     - input pair, in an isolated p-well with its body on tail
   * - NB, NT, NTC, NTD, NTB
     - 4/4
     - 2, 8, 2, 2, 2
     - 0.66 uA a finger
     - bias diode, tail, sensing pairs' tails, cascode bias
   * - C1, C2, D1, D2
     - 0.75/8
     - 2 each
     - 0.62 (C1, D1) and 0.68 uA (C2, D2)
     - sensing pairs: C on outp and vcm, D on outn and vcm
   * - PM, PP, PN
     - 2/2
     - 1, 2, 2
     - 1.36 and 2.6 uA
     - common-mode diode and the two load sources
   * - QP, QN
     - 4/2
     - 2 each
     - 2.6 uA
     - load cascodes
   * - PB
     - 1/10
     - 1
     - 1.33 uA
     - cascode gate, one |Vgs| of a narrow device below VDD

Each device is written as one instance a finger. The schematic also holds the layout's dummies, each with every terminal on one net: 4 on tail beside the input pair (2.25/12), 4 on vss in the tail mirror (4/4), 2 each on tailc and taild in the sensing pairs (0.75/8), 2 each on sp and sn beside the cascodes (4/2), and 2 on vdd each in the load (2/2) and beside the cascode gate (1/10). LVS drops them, and they stay in the schematic for their capacitance.

The currents in the table are ngspice's device values in an op run of the schematic at tt with the outputs free (``ngspice -b`` on a scratch copy of the tt deck of ota_op that ``signoff run signoff/ota.toml`` wrote, printing the device currents, not kept). The OTA draws 10.50 uA at tt with its bias current, against the 11.8 uA that the plan's current budget gives each OTA with its CMFB.

Bias block
----------

A beta multiplier sets the current, I = n UT ln(K) / R, with K = 33/4 (4 fingers of W 10, L 1 against 33) and R the four 5 um segments of res_xhigh_po that res_ptat holds (146.7 kOhm at tt). The pmos mirror has 8 fingers in each core branch and 17 in each output. An op run of the schematic at tt (the same scratch copy of ota_op's deck, printing vr and the core's device currents) puts 87.6 mV across the resistor, so the core runs in weak inversion at 0.597 uA. Each output carries 1.316 uA into 1.0 V, 2.20 times the core, where the finger ratio gives 2.13, because the outputs work at a larger drain-source voltage (2.30 V) than the core's diode (1.04 V). By the formula, n UT ln(K) of 87.6 mV gives a slope factor n of 1.61, which also holds the body effect of the source-degenerated device. K and the output ratio of 17/8 set G at tt so that f-3dB and the attenuation at 3 MHz hold at every crossing of the specification's ranges with both of the kit's resistor coefficients (``python -m precella.crossings --budget``). The start-up circuit is a chain of eight pmos of W 0.42, L 20 from vdd to node st, which a copy of the core's nmos diode pulls low once the core runs, and an nmos of W 0.42, L 20 on st that pulls the pmos gate down while the core is off. vcm comes from the matched divider of res_divider, two halves of 8 segments of 30 um, so VCM is VDD/2. The block draws 2.36 uA at tt without the OTAs' bias currents (bias_own).

With VCM at VDD/2, the OTAs inside the filter and Gin, whose inputs sit at the front end's VDD/2, share one input common mode. The tail headroom is set by the pair's gate-source voltage at 1.5 V at 3.0 V, which the row ota_tail_gin holds.

Choices
-------

The input pair is 12 um long. At L 8 (W 1.5) G ro read 314 at ss_hot against the 300 of the accuracy budget. At L 12 with W 2.25 the width-to-length ratio and G stay the same, and G ro reads 405 at ss_hot and 345 at rc_slow, the least over the seven corners. The differential input capacitance rises from 54 to 120 fF, and the predistortion counts it.

The pair's body is tied to its common source in an isolated p-well in deep n-well, the cell pair_n_iso of the primitive sweep, rather than left on the substrate. With the body on vss the tail reads 0.303 V at ss_hot and 0.282 V with the gates at 1.5 V at fs_hot, in ngspice with a flat resistor. Silicon at 125 C gives 1.69 times the current instead of 1.33, and with the resistor 15 % low 1.99 times, which the review's single-device decks put about 0.06 V lower, under the 0.25 V floor. With the body tie the same rows read 0.416 and 0.387 V (0.423 and 0.393 V with the present bias, K of 33/4 and outputs of 17/8). The cost is the deep-n-well ring around each pair and the junction of the p-well to the deep n-well on the tail node, which the extracted netlist holds only as linear capacitance (signoff/pending, miss:dnw-junction-capacitance). The tail node carries the common mode only, so that capacitance does not enter G.

The load is cascoded because the output resistance of each node must be at least 600/gm for G ro of 300, which the cascode gives with a wide margin (the cascode_mirror_p_rout row of the primitives reads 1.4 to 7.9 GOhm). The cascode gate PB is a narrow pmos diode (W 1, L 10), which left the load sources 0.47 V (ff_cold) to 0.74 V (ss_hot) of drain-source voltage in the op runs of the design at the first bias ratio, where at L 4 the same diode left 0.22 V at ff_cold.

The load sources and the common-mode diode are W 2, L 2. With W 4, L 4 (the same width-to-length ratio) the settle check (doc/settle.rst) found the assembled filter's common mode oscillating at 11 to 18 MHz at every corner, from an operating point that was itself unstable. The diode's node carries the gates of all five devices, and its pole near 11 MHz sat under the crossover of the common-mode loop, where three loops in parallel drive node 1. Halving W and L cuts that node's capacitance by four and moves the pole four times higher. The common-mode steps of the settle check then settle within 0.1 us at every corner of its short form, and G, the currents and the headroom are unchanged. The smaller load raises its flicker noise (240 against 167 nV/sqrt(Hz) at 1 kHz) and lowers G ro by about 2 %.

The common-mode loop of one OTA crosses near 30 MHz when the node it drives carries only device capacitance, where the pole of each cascode node (sp, sn) and of the common-mode diode cost most of the phase, and the loops of the OTAs on one node read 19 to 36 degrees together. Smaller load sources and cascodes moved those poles up but spread the output common mode under mismatch past the rows that hold it, and a capacitor on each output inside the cell would break ota_cout. The margin is therefore set in the filter, by a common-mode load on every ladder net (doc/aaf1m.rst, section Common-mode load), and the OTA is unchanged.

OTA layout
----------

precella/blocks/ota.py places the OTA from the library's primitives and the router draws every net. The cell is 70.59 um wide and 105.10 um tall, 7419 um2 (ota.area_um2 of ``signoff run signoff/ota.toml`` of this revision). vss and vdd are met1 rails 1 um tall along the bottom and the top edge. inp, inn, vcm, ibias and outn leave on met2 pins at the left edge and outp at the right edge, each pin level with the track that it joins. Channels of 6 um on each side and gaps of 4 um between the instances carry the routes.

.. list-table::
   :header-rows: 1
   :widths: 16 56 28

   * - Instance
     - Contents
     - Lower left, size (um)
   * - ota_tail
     - mirror 1:4:1:1:1 of nmos 4/4 in units of two fingers, two rows, on ibias (diode), tail, tailc, taild and vcas, dummies on vss
     - 13.84, 5.89; 50.13 x 18.05
   * - ota_sense (twice)
     - pair of nmos 0.75/8, one-finger units in A B B A order, dummies on the pair's tail (tailc, taild)
     - 9.69, 27.94 and 36.90; 53.16 x 4.96
   * - ota_pair
     - input pair of nmos 2.25/12, one two-finger unit a row in four rows, A B B A from the bottom, dummies on tail, in an isolated p-well whose ring is tail, inside an n-well ring on vdd and a substrate ring on vss
     - 11.89, 48.14; 58.59 x 25.79
   * - ota_cascode
     - pair of pmos 4/2, two fingers a device in two rows, dummies on sp and sn
     - 18.82, 75.79; 14.91 x 16.34
   * - ota_load
     - mirror 1:2:2 of pmos 2/2, cmd (diode), sp and sn, dummies on vdd
     - 35.73, 75.79; 21.55 x 7.00
   * - ota_vcas
     - the cascode gate's pmos diode 1/10 as a group of one device, dummies on vdd
     - 20.03, 96.13; 34.03 x 5.00

The input pair was first drawn in two rows of A B and B A. Both drain tracks then ran along the whole pair, each beside the other device's gate track, and the extracted cell read 17 fF from each input to the opposite output. With one device a row each drain track stays on its own device's rows. The outputs leave the pair on its left (outn) and right (outp) track ends and climb to the cascodes above and the sensing pairs' gates below. tail leaves the tail mirror on its right and reaches the pair's right track end and its p-well ring.

The primitives run their tracks on met2, which is the router's vertical layer, so a route climbing beside an instance would close off the track ends above it. Every track end that a route uses is therefore carried 0.45 um out of the instance and onto a 2 um run of met1 (``_escape``). The router keeps a pad off a net's own shape unless it overlaps the shape by the layer's width each way, because a pad that stops short leaves a gap under the spacing rule between two shapes of one net (Router document). The inner nets tail, tailc, taild, vcas, cmd, sp and sn are labelled by text on met1 at a track end, so that the extracted netlist and the checks know them. Routing takes about 18 s of processor time (routing_s in the cell's description).

The description lists six groups, and the centroid and ring checks cover all of them. ``python -m precella.checks.centroid`` reads every member of tail, pair, sense_c, sense_d, cascode and load on its group's centroid (0.00 nm apart against the 5 nm limit), and ``python -m precella.checks.ring`` finds the six pairs and mirrors and their rings. The fault ota_swapped_finger exchanges the bottom two rows of the input pair (B A B A) and takes out the primitive's own refusal of such a placement, and the centroid check then reads the centroids of a and b 5.59 um apart and fails.

Port capacitances after extraction
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The extracted OTA misses ota_cin and ota_cout at every corner, and both stand on signoff/pending. Four drawings were extracted and run at tt with ``signoff run`` on a scratch configuration that held the OTA alone. The third and fourth were not kept.

.. list-table::
   :header-rows: 1
   :widths: 52 12 12 12 12

   * - Drawing
     - cin (fF)
     - cout (fF)
     - lag (ns)
     - area (um2)
   * - schematic
     - 119.6
     - 12.0
     - 4.64
     -
   * - input pair in two rows, A B and B A
     - 145.8
     - 49.0
     - 3.73
     - 9129
   * - input pair one unit a row, A B B A (this revision)
     - 138.3
     - 38.6
     - 4.88
     - 7419
   * - as above, sensing pairs above the input pair, tail mirror on the left
     - 138.3
     - 41.9
     - not read
     - not read
   * - as this revision, router pitch of 1.0 um
     - not read
     - 36.3
     - not read
     - 8019

In the extracted netlist of this revision each input carries 25 to 26 fF of wiring to tail and 4 to 5 fF to the opposite output. Each output carries 53.5 (outn) to 57.6 fF (outp) of wiring, of which 13.0 and 16.8 fF is to tail, 10.5 to 12.0 fF to vss and 7.8 to 10.1 fF to vdd. Finding E2 of the review asked for both outputs on the same side of tail. Here tail reaches the input pair from the right, where outp leaves it, and outn leaves on the left, so the outputs see 16.8 and 13.0 fF of tail. That part of E2 is not met. An output spans the cell from the sensing pairs' gates to the cascodes, about 50 um, and each output and each input is also carried along its own row's tracks inside the primitives. The wiring to the rails and to tail would have to fall to about a third to meet 20 fF. ota_cout's limit was set at a third of C1's budget for node 1, and the predistortion takes the OTA's port capacitances off the ladder's capacitors, so, once the sizing module reads the extracted figures, the miss costs capacitor area rather than response, and until then it lowers aaf1m's f-3dB. The sizing module still reads the schematic's figures, for the reason given in section Results after extraction.

Bias block layout
-----------------

precella/blocks/bias.py draws the bias block from the library's primitives, in two rows of instances between a vss rail along the bottom edge and a vdd rail along the top edge, and the router draws every net. The cell is 187.88 um wide and 84.63 um tall, 15900 um2. Every device of cells/bias.spice is drawn as one finger or one resistor segment of its own size, and the layout's dummies are written into the schematic as devices with every terminal on their rail.

Placement
~~~~~~~~~

The pmos output mirror takes most of the area. It sits in the upper row under the vdd rail, the net of its sources, its dummies and its n-well ring, with the divider to its right. The lower row holds the instances whose rings are on vss, along the vss rail. From the left, these are the start-up chain, the start-up device on vp, the nmos core and the PTAT resistor. The core sits between the start-up devices and the resistor, so that vp and st leave it on the left and vr on the right. Instances are 4 um apart, the lower row is centred under the wider upper row, and channels of 5 um on the left and 4 um on the right are kept free for routes.

.. list-table::
   :header-rows: 1
   :widths: 14 50 18 18

   * - Instance
     - Contents
     - Lower left (um)
     - Size (um)
   * - bias_mirror
     - mirror: pmos W 2, L 4, 203 fingers in 7 rows of 29, every finger on a diffusion island of its own, a dummy at each row end, 2 tap strips
     - 5.00, 24.21
     - 158.17 x 55.42
   * - bias_divider
     - divider: 16 segments of res_xhigh_po, 0.35 x 30 um, a dummy at each end
     - 167.17, 24.21
     - 16.71 x 36.07
   * - bias_s1
     - chain: 8 pmos of W 0.42, L 20 in series from vdd to st, gates on vss, 4 rows of 2
     - 19.18, 5.00
     - 45.24 x 14.83
   * - bias_s3
     - chain: 1 nmos of W 0.42, L 20 from vp to vss, gate on st
     - 68.42, 5.00
     - 22.53 x 4.16
   * - bias_core
     - mirror: nmos W 10, L 1, 41 fingers in one row, a dummy at each end
     - 94.95, 5.00
     - 64.24 x 15.21
   * - bias_ptat
     - single: 4 segments of res_xhigh_po, 0.35 x 5 um, a dummy at each end
     - 163.19, 5.00
     - 6.51 x 11.07

The output mirror is drawn with the sizes and options of mirror_p_out, the cell that the primitive sweep signs off, so that cell's rows apply to it. The diode (ref) and the core branch (vn) take four fingers at each end of the middle row. The outputs fill the other slots in runs of one device from the middle row outwards, and their odd finger counts are balanced by the centre slot and by triples of slots about it. Tap strips sit between the second and third rows and between the fifth and sixth.

The core row reads, from the left, ref, eight vp, st, ref, eight vp and st, then one vp finger in the middle and the same sequence mirrored. The four start-up fingers on vn (S2) thus share the core's centroid, and the row ends with a ref finger on each side, which puts both dummies on vss.

Matched groups
~~~~~~~~~~~~~~

The description of the cell lists four groups, named by the block's nets. The start-up chain and the start-up device on vp are not matched and have no group.

.. list-table::
   :header-rows: 1
   :widths: 12 24 64

   * - Group
     - Kind, placement
     - Members (gate, drain, source, fingers or ends, segments)
   * - core
     - mirror, common centroid
     - ref (M1): vn, vn, vss, 4; vp (M2): vn, vp, vr, 33; st (S2): vn, st, vss, 4
   * - mirror
     - mirror, common centroid
     - ref (M4): vp, vp, vdd, 8; vn (M3): vp, vn, vdd, 8; ib1 to ib11 (O1 to O11): vp, the output, vdd, 17 each
   * - ptat
     - resistor, symmetric
     - r (R1 to R4): vr and vss, 4
   * - divider
     - resistor, common centroid
     - upper (U1 to U8): vcm and vdd, 8; lower (L1 to L8): vcm and vss, 8

The inner nets vn, vp, vr and st are labelled as text on met1 at the core's track ends, without pins, so that the checks can name them.

Routing
~~~~~~~

The router (Router document) draws the 18 nets in the order vn, vp, vr, st, vcm, vss, vdd, ib1 to ib11. Every track end of a transistor instance that a route uses is carried out of the instance onto a short run of met1, because a route that climbs on met2 beside the instance would otherwise close off the track ends above it. The resistor arrays' ends are reached at their own met2 pins. vss joins the rail to the rings of the core, the start-up device, the PTAT array and the divider, and to the chain's gates. vdd joins the rail to the n-well rings of the mirror and of the chain and to the divider's upper end. Routing takes about 20 s of processor time, 17.7 and 22.6 s in two builds of the same layout (routing_s in the cell's description).

Ports
~~~~~

Each output leaves at the left edge on a met2 pin level with one of its own track ends in the mirror. The lowest track end that keeps 1 um from the outputs already placed is taken. vcm leaves at the right edge, 2 um below the divider.

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Port
     - Layer
     - Position (pin centre, from the lower left corner)
   * - ib1
     - met2
     - left edge, 44.40 um up
   * - ib2
     - met2
     - left edge, 29.03 um up
   * - ib3
     - met2
     - left edge, 45.40 um up
   * - ib4
     - met2
     - left edge, 36.87 um up
   * - ib5
     - met2
     - left edge, 46.40 um up
   * - ib6
     - met2
     - left edge, 30.03 um up
   * - ib7
     - met2
     - left edge, 38.37 um up
   * - ib8
     - met2
     - left edge, 31.03 um up
   * - ib9
     - met2
     - left edge, 39.37 um up
   * - ib10
     - met2
     - left edge, 32.03 um up
   * - ib11
     - met2
     - left edge, 56.74 um up
   * - vcm
     - met2
     - right edge, 22.21 um up
   * - vdd
     - met1
     - rail 1 um tall along the whole top edge
   * - vss
     - met1
     - rail 1 um tall along the whole bottom edge

The output pins are 1 um long and 0.3 um tall, and vcm's pin is the same size.

Checks
~~~~~~

The layout was built with ``python -m precella.build bias`` and checked as follows before the benches were run on it.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Check
     - Result
   * - drc, ``signoff run signoff/ota.toml --only drc,lvs,pex``
     - pass, no violation
   * - lvs, same run
     - pass, 293 devices and 14 ports match
   * - pex, same run
     - pass, 3010 fF of wiring capacitance, no wire resistance extracted
   * - centroid check
     - PASS, every member of core, mirror and divider on its group's centroid (0.00 nm, limit 5 nm), ptat point symmetric
   * - ring check
     - PASS, six tap rings closed, both mirrors inside their rings
   * - tests/test_bias_block.py
     - pass, the drawn fingers by type and size and the resistor segments by length equal the schematic's devices, dummies included

``signoff run signoff/ota.toml`` of this revision then ran every check on both cells, with the benches on the extracted netlists (section Results after extraction). Its area figure, bias.area_um2, reads 15900 um2. LVS as configured merges parallel fingers, and a mirror drawn with two fingers of W 1 in place of each finger of W 2 passed it as well, so the count of fingers rests on tests/test_bias_block.py. The sign-off tool runs no antenna rules, and it runs density rules only on cells marked for them, which signoff/ota.toml does not do. The thermal bench and the settle check were not run with the layout. The output mirror's spread under mismatch is the open item of mirror_p_out in signoff/pending, and it holds for this mirror too, as the cell is the same.

Results after extraction
------------------------

Every row of signoff/ota.toml is judged on the netlists that Magic extracts from the two layouts. The table gives each row's worst corner from ``signoff run signoff/ota.toml`` of this revision (extracted) beside the same configuration run with ``layout = ""`` on a scratch copy (schematic). Only ota_cin and ota_cout miss, and both stand on signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 22 18 30 30

   * - Row
     - Limit
     - Schematic
     - Extracted
   * - ota_g (uS)
     - 7.0 to 11.9
     - 7.812 (ss_hot) to 9.941 (ff_cold)
     - 7.820 (ss_hot) to 9.941 (ff_cold)
   * - ota_g_ro
     - at least 300
     - 346.2 (rc_slow)
     - 346.2 (rc_slow)
   * - ota_cin (fF)
     - 53 to 134
     - 118.7 (ss_hot) to 120.4 (ff_cold)
     - 137.3 (ss_hot) to 139.1 (ff_cold), missed
   * - ota_cout (fF)
     - at most 20
     - 12.13 (ss_hot)
     - 38.97 (ss_hot), missed
   * - ota_tail (V)
     - at least 0.25
     - 0.4233 (ss_hot)
     - 0.4229 (ss_hot)
   * - ota_tail_gin (V)
     - at least 0.25
     - 0.3936 (fs_hot)
     - 0.3932 (fs_hot)
   * - ota_idd (uA)
     - at most 25.4
     - 14.00 (fs_hot)
     - 14.03 (fs_hot)
   * - ota_idd_tt (uA)
     - at most 11.8
     - 10.50 (tt)
     - 10.50 (tt)
   * - ota_noise (nV/sqrt(Hz))
     - at most 128
     - 68.64 (rc_slow)
     - 68.64 (rc_slow)
   * - bias_ib (uA)
     - 0.87 to 2.02
     - 1.014 (sf_cold) to 1.750 (fs_hot)
     - 1.014 (sf_cold) to 1.754 (fs_hot)
   * - bias_own (uA)
     - at most 20
     - 2.938 (rc_fast)
     - 2.939 (rc_fast)
   * - bias_vcm (mV)
     - -27 to 27
     - 0.601 (rc_slow) to 0.868 (fs_hot)
     - 0.601 (rc_slow) to 0.869 (fs_hot)
   * - startup_vn_rail (V)
     - at least 0.1
     - 0.553 (ss_hot)
     - 0.553 (ss_hot)
   * - startup_vp_rail (V)
     - at least 0.1
     - 0.829 (fs_hot)
     - 0.829 (fs_hot)
   * - startup_fast_err (%)
     - -1 to 1
     - -0.0003 to 0.0004
     - -0.0003 to 0.0003
   * - startup_fast_settle (us)
     - at most 12.5
     - 5.93 (ss_hot)
     - 7.99 (rc_slow)
   * - startup_fast_ib (uA)
     - 0.87 to 2.02
     - 1.010 (sf_cold) to 1.746 (fs_hot)
     - 1.010 (sf_cold) to 1.750 (fs_hot)
   * - startup_slow_err (%)
     - -1 to 1
     - -0.0003 to 0.0004
     - -0.0003 to 0.0003
   * - startup_slow_settle (ms)
     - at most 10
     - 9.54 (ff_cold)
     - 9.53 (ff_cold)
   * - startup_slow_ib (uA)
     - 0.87 to 2.02
     - 1.010 (sf_cold) to 1.746 (fs_hot)
     - 1.010 (sf_cold) to 1.750 (fs_hot)
   * - startup_off (V)
     - at most 0.09
     - 0.0441 (ff_cold)
     - 0.0441 (ff_cold)

G, G ro, the headroom and the currents move by less than 0.3 % with the layout, because the extraction adds capacitance and no wire resistance. The port capacitances grow by the wiring of section Port capacitances after extraction, and the lag at tt grows from 4.64 to 4.88 ns. The start-up after the 1 us ramp is slower with the wiring on vp and vn (7.99 against 5.93 us at the worst corner), inside the 12.5 us that was set with room for it. The cell areas are 7419 um2 for ota and 15900 um2 for bias.

The sizing module still reads the OTA's schematic figures at tt from precella/ota_tt.toml (G 8.887 uS, cin 119.6 fF, cout 12.05 fF, lag 4.64 ns). With the extracted run's figures (8.896 uS, 138.3 fF, 38.6 fF, 4.88 ns) the predistortion would take about 70 fF more off each ladder node, and aaf1m, whose schematic instantiates the schematic OTA, would lose that capacitance. ``signoff sim signoff/aaf1m.toml ac --corner rc_fast --schematic`` on a scratch copy with the table taken from the extracted run read atten_3mhz at 39.08 dB against 40 dB and ladder_db at 12.8 dB, where this revision reads 41.5 dB. The table therefore stays on the schematic until aaf1m is simulated with its drawn cells, and make test holds it within 1 % of a fresh ``signoff sim signoff/ota.toml ota_ac --corner tt --schematic``. This is open on signoff/pending (build:ota-table-extracted).

The tables below come from the same two runs. doc/results_table.py writes them from each run's spec/values.csv.

Extracted
~~~~~~~~~

.. include:: ota_results.rst

Schematic
~~~~~~~~~

.. include:: ota_schematic_results.rst

Figures of the schematic
~~~~~~~~~~~~~~~~~~~~~~~~

G moves by minus 12 % at ss_hot and plus 12 % at ff_cold against tt. The PTAT current holds G in strong inversion, and the pair here sits in moderate inversion, where G follows the current less than as its square root. ota_g's window is the one that keeps f-3dB in 0.70 to 1.19 MHz with the capacitors at their typical value, and the passive corners are judged on the filter, where the capacitors move as well.

The limits are derived as follows. The capacitance rows take a third of C1 (0.98 pF) for the parasitics of node 1, which carries two OTA inputs and three outputs: 134 fF for an input with 20 fF for an output. The current rows take the 300 uA row less 20 uA for the bias block over eleven OTAs (25.4 uA), and the plan's 11.8 uA at tt. bias_ib spans 1.293 uA, the bias current at tt when the limit was set, times 233/300 and 398/300 K, with the resistor 15 % high and low. The present bias gives 1.316 uA at tt, and by the same rule 0.889 to 2.05 uA. The limit is kept, and the seven corners read 1.014 to 1.750 uA. bias_vcm gives VCM the 27 mV that the divider's ratio row of the primitives derives from the tail headroom margin.

By hand, each input device of 108 um2 has 214 fF from gate to source in saturation (Cox of 2.977 fF/um2, two thirds of the area), so the differential input capacitance is about 107 fF, against 119.6 fF that ota_cin reads at tt, with the overlap and the dummies' edges making up the rest. At the operating point of tt, each input finger carries 0.656 uA with a gm of 4.444 uS and a gds of 6.20 nS (ngspice's device values, printed by an op run of the schematic with the outputs held at VDD/2, ``ngspice -b`` on a scratch copy of the tt deck of ota_ac that ``signoff run signoff/ota.toml`` wrote, not kept). Half the pair's gm of 17.78 uS is 8.89 uS, against the 8.89 uS that ota_g reads, and gm over gds is 717, against the 664 of ota_g_ro, which also holds the load's finite output resistance. The pair's thermal noise alone is 2 x 4kT (2/3) / gm, which is 35 nV/sqrt(Hz). The simulated white density is 62 nV/sqrt(Hz) at 1 MHz, and the load sources make up the difference. Flicker noise brings the density to 241 nV/sqrt(Hz) at 1 kHz, and the equivalent density over 1 kHz to 1 MHz is 65.8 nV/sqrt(Hz), about half the budget. The densities are those that the ota_noise deck printed at tt in ``signoff run signoff/ota.toml``.

Common-mode loops with the drawn OTA
------------------------------------

The extracted OTA carries 62.6 fF of wiring on cmd, of which 13.8 fF is to vss, 12.6 fF to vcm, 8.3 fF to vdd, 7.0 and 5.9 fF to taild and tailc, 5.8 fF to sp and 4.3 fF to outn. Each output carries the 53.5 to 57.6 fF of section Port capacitances after extraction. These are the sums of the coupling capacitors that Magic wrote into build/signoff/ota/netlists/ota.spice in ``signoff run signoff/ota.toml``, read from that file.

The cmfb bench of signoff/aaf1m.toml was run once at every corner with ``signoff sim signoff/aaf1m.toml cmfb --schematic``, and then again on copies of each corner's folder in which the OTA's subcircuit in cells.spice was replaced by the extracted netlist, with ``python -m precella.cmfb`` and the folder's header and netlist. Each entry below gives the node's worst phase margin in degrees, on the schematic OTA and then on the extracted one, for every OTA that drives the node broken together.

.. list-table::
   :header-rows: 1
   :widths: 12 14 14 14 14 14 18

   * - Corner
     - n1
     - x2
     - n3
     - x4
     - out
     - crossover (MHz)
   * - tt
     - 55.1 / 44.8
     - 53.5 / 27.6
     - 53.5 / 25.3
     - 53.5 / 27.0
     - 61.2 / 52.0
     - 11.4 / 6.1
   * - ss_hot
     - 59.1 / 47.3
     - 56.3 / 29.6
     - 56.2 / 27.2
     - 56.2 / 29.0
     - 65.2 / 55.0
     - 9.1 / 5.2
   * - ff_cold
     - 54.4 / 44.0
     - 52.8 / 26.7
     - 52.8 / 24.4
     - 52.7 / 26.2
     - 60.5 / 51.3
     - 12.8 / 6.8
   * - sf_cold
     - 54.3 / 43.7
     - 52.4 / 25.9
     - 52.4 / 23.4
     - 52.3 / 25.4
     - 60.7 / 51.7
     - 11.7 / 6.4
   * - fs_hot
     - 56.6 / 46.6
     - 55.3 / 30.0
     - 55.3 / 27.9
     - 55.2 / 29.4
     - 62.5 / 53.1
     - 10.7 / 5.7
   * - rc_slow
     - 59.4 / 47.8
     - 57.1 / 30.0
     - 57.1 / 27.7
     - 57.0 / 29.4
     - 64.6 / 55.0
     - 9.0 / 5.3
   * - rc_fast
     - 51.4 / 42.0
     - 50.0 / 24.7
     - 50.0 / 22.3
     - 50.0 / 24.1
     - 58.7 / 49.5
     - 14.2 / 7.1

With the drawn OTA every loop crosses at about half the frequency, and the inner nodes x2, n3 and x4 keep only 22.3 to 30.0 degrees, under the 45 degrees of cm_margin at every corner. Node 1 falls under it at tt, ff_cold, sf_cold and rc_fast. The extra capacitance on the outputs lowers the crossover, which alone would add margin, and the capacitance on the OTA's inner nodes (cmd, tailc, taild, sp and sn) moves their poles down by more. In single runs at x2 and tt, taking the wiring capacitance of cmd out of the netlist gave back 11.3 degrees, that of tailc and taild 8 degrees and that of sp and sn 3.8 degrees, while taking out the outputs' wiring lost 3 degrees. Taking out the dummies on sp and sn gave back 4.5 degrees, and those on tailc and taild 4.5 degrees. No change of the layout was kept, and the miss stands on signoff/pending (miss:cmfb-extracted-ota). aaf1m's own cm_margin row is met on the schematic, where the OTA has no wiring.

A larger common-mode load in the filter mends the loops and was tried once. With 3, 7 and 4 units for every driving OTA on node 1, the inner nodes and the output (``CM_UNITS`` of the sizing module, 2 on every node in this revision), the capacitors predistorted again and cells/aaf1m.spice written again, the same runs with the extracted OTA read 51.0 (rc_fast, node 1) to 64.4 degrees, at least 53.7 at tt, and the schematic 58.6 to 77.6 degrees. The cost is in the response. The grounded units widen the spread of f-3dB over the passive corners by about 0.7 % on the schematic (1.2169 MHz at rc_fast against 1.2001, 0.7256 MHz at rc_slow against 0.7264), atten_3mhz at rc_fast falls from 41.48 to 41.15 dB, and ``make crossings`` with the libs.tech set's resistor coefficients misses one of its 90 cases at 39.74 dB (ff, 3.6 V, minus 40 C, resistor low), where this revision misses none. The card set keeps every case (least 40.62 dB). The load was therefore not changed here. The filter's layout, which draws the common-mode units, must settle this trade, together with the OTA's inner capacitances above.

Crossings
---------

The OTA's three benches were run once, with ``signoff sim build/crossings_ota.toml BENCH --schematic`` for ota_ac, ota_op and ota_noise, on a scratch configuration that is not kept. It holds signoff/ota.toml's benches and rows with tt and four crossing corners: ss at minus 40 C and 3.0 V, ff at 125 C and 3.0 V, ss at 27 C and 3.0 V with res and cap low, and ff at 27 C and 3.6 V with res and cap high. The run used the bias of this revision (K of 33/4, outputs of 17/8).

.. list-table::
   :header-rows: 1
   :widths: 28 14 14 14 15 15

   * - Corner
     - G (uS)
     - G ro
     - tail (V)
     - OTA current (uA)
     - noise (nV/sqrt(Hz))
   * - ss, -40 C, 3.0 V
     - 9.36
     - 331
     - 0.403
     - 7.98
     - 55.4
   * - ff, 125 C, 3.0 V
     - 8.08
     - 400
     - 0.472
     - 13.61
     - 81.5
   * - ss, 27 C, 3.0 V, res and cap low
     - 9.37
     - 402
     - 0.392
     - 11.89
     - 64.5
   * - ff, 27 C, 3.6 V, res and cap high
     - 8.50
     - 672
     - 0.775
     - 9.46
     - 67.0

Every row that applies at every corner holds at the crossings. ota_idd_tt, the typical budget that applies at tt alone, would not: ss at 27 C and 3.0 V with res and cap low reads 11.89 uA against its 11.8 uA, while ota_idd's 25.4 uA holds. Against tt (8.89 uS), the temperature moves G by about minus 9 % at 125 C and plus 5 % at minus 40 C. At 27 C, ss at 3.0 V with the resistor low reads 5.4 % above tt and 5.4 % below rc_fast (ff at 3.6 V, resistor low), and ff at 3.6 V with the resistor high reads 4.3 % below tt and 5.7 % above rc_slow (ss at 3.0 V, resistor high).

On the extracted netlists, ota_ac, the shortest bench, was run once at the same four crossings and tt with ``signoff sim build/crossings_ota.toml ota_ac --corner CORNER``, on a scratch copy of signoff/ota.toml with those corners that is not kept.

.. list-table::
   :header-rows: 1
   :widths: 30 12 12 12 12 11 11

   * - Corner
     - bias (uA)
     - G (uS)
     - G ro
     - cin (fF)
     - cout (fF)
     - lag (ns)
   * - tt
     - 1.316
     - 8.88
     - 664
     - 138.2
     - 38.6
     - 4.89
   * - ss, -40 C, 3.0 V
     - 1.010
     - 9.36
     - 332
     - 138.8
     - 38.9
     - 4.66
   * - ff, 125 C, 3.0 V
     - 1.712
     - 8.09
     - 400
     - 137.5
     - 38.8
     - 5.34
   * - ss, 27 C, 3.0 V, res and cap low
     - 1.505
     - 9.36
     - 403
     - 138.3
     - 38.9
     - 4.64
   * - ff, 27 C, 3.6 V, res and cap high
     - 1.179
     - 8.50
     - 672
     - 138.3
     - 38.4
     - 5.11

G and G ro read as on the schematic within 0.1 %, and both rows hold at every crossing. ota_cin and ota_cout miss at the crossings as at every corner, by the wiring capacitance, which no crossing moves by more than 1 %. Nothing else was mended, and the two misses are those on signoff/pending.
