Router
======

``precella.router`` wires placed instances on li, met1 and met2 and places its own contacts: licon to poly with its npc, mcon and via. It routes on a grid of 0.23 um from the lower left corner of the routing area. met1 runs only horizontally, met2 only vertically, and li either way. Wires may turn at every grid point, and vias sit only on every second point in both directions, so that cuts of one net keep their spacing. The router never draws met3 or met4.

A pin is a box on poly, li, met1 or met2 with a net. Every shape already in the cell is an obstacle, except the shapes on which the net's own pins lie, and each routed net becomes an obstacle for the next. A grid point is free on a layer when a pad there, grown by the layer's spacing, meets no obstacle.

.. list-table::
   :header-rows: 1
   :widths: 20 30 50

   * - Layer
     - Pad and wire
     - Spacing kept
   * - li
     - 0.33 um pad, 0.24 um wire
     - li.3, 0.17 um
   * - met1
     - 0.32 um pad and wire
     - m1.2, 0.14 um
   * - met2
     - 0.32 um pad and wire
     - m2.2, 0.14 um

A net is routed as one tree. The first path runs from the first pin to the nearest other pin, by A* with wire steps on met1 and met2 costing 1, on li 3, and a via 4, and every later path from the tree (and from the shapes of the pins already joined) to the nearest pin not yet joined. A metal pin is reached wherever a pad overlaps its shape, or through a stub on the pin's layer, along the shape and then across to a grid point up to six points away, where the stub keeps the layer's spacing. A poly pin gets a licon of the router's own where licon.14 (0.19 um to diffusion), licon.8a, licon.2, npc.2 and li.3 allow it, nearest the middle of the pin, with npc 0.1 um around it (licon.15), and li from it to a free grid point.

``precella.router.route_all`` routes the nets in the order given and, when a net fails, starts again with that net first, up to eight times. It raises ``RouteError``, naming the net, for a net of fewer than two pins, a pin that no grid point reaches, a net whose pins cannot be joined, and a pin that lies on a shape of a net already routed. The cases in tests/cases/routing (two pins, a tree of five pins with one on poly, a met1 wall crossed on li, two crossing nets, and three cases that must fail) are routed in tests/test_router.py, and each routed case is extracted with klayout.db, where every net must be one net and no two nets one.

Rows offer pins for the router: every port track at both edges of the instance on met2, the guard ring's left side on met1, and the far end of each gate on poly where no gate bus runs over it, so that a route can contact a wide gate at both ends.

ota5t
-----

ota5t proves the router on a routed cell. It is a five-transistor OTA: an nmos input pair (4 fingers of W 1.5, L 8 a side, in common centroid), a pmos mirror load (4 fingers of W 4, L 4 a side) and an nmos tail mirror (4 fingers of W 8, L 4 a side), each a primitive in its own guard ring, stacked from the bottom with 4 um between them and 8 um of channel around them. The router draws all eight nets. The bias net ibias also lands on the far end of the tail mirror's first gate through a licon of its own, and the fault router_poly_contact moves that licon onto the gate over the channel, where drc fails on licon.5. Routing takes 4 to 5 s of processor time; the build before the signoff run of this revision took 4.34 s (``routing_s`` in build/gds/ota5t.json).

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Port
     - Connection
   * - inp, inn
     - gates of the input pair, non-inverting and inverting
   * - out
     - drain of the pair's inn side and of the load mirror's output, on the right edge
   * - ibias
     - input of the tail mirror, to be fed 5.6 uA
   * - vdd, vss
     - load mirror's ring and sources; tail mirror's and pair's rings and the tail's sources

The testbench benches/ota5t_gain.sp feeds 5.6 uA times the corner's iscale into ibias and holds both inputs at VDD/2. One copy closes its output to inn through 1 GOhm and 1 F, so that its operating point settles while inn stays at ac ground, and reads the DC gain at 1 Hz. A second copy holds its output at the first copy's output level and reads G as the ac current into that output for a unit input.

The load mirror hands the pair's whole differential current to the output, so G equals the slope of the pair's drain-current difference, which pair_n_slope reads at 16.53 to 20.79 uS over the seven corners. ota5t_g allows 10 % less for the load mirror's ratio error and output conductance and 5 % more, from 14.9 to 21.8 uS. The DC gain is G times the output resistance, the drain resistances of the pair's inn device and of the load's output in parallel. By hand, gm/Id is 6.7 per volt (18.7 uS at 2.8 uA). The early voltage grows with the length, so the pair's L 8 device has about twice the 17.9 V that mirror_n_va reads at tt for L 4, and the L 4 load is taken at 17.9 V as well. In parallel that is 11.9 V, and the gain is about 80 (38 dB). ota5t_gain_db holds half of that, 40 or 32 dB, so that a cell whose gain is halved fails. The signoff run of this revision reads G of 16.33 to 20.81 uS and a DC gain of 43.4 to 48.9 dB (doc/primitives_results.rst).
