IF filter array layout
======================

The two IF polyphase filters (A and B) are drawn as one cell, ``if_ppf``, by
``scripts/draw_if_ppf.py``. You build it with ``make layout``, which writes
``build/gds/if_ppf.gds`` and the picture below. The kit's rppd and cmim PCells are made
once for each distinct size by KLayout, and the script places them and draws every wire.
The cell holds exactly the 32 rppd and 32 cap_cmim of ``cells/if_ppf.spice``, one drawn
device for each schematic device, and 40 dummy caps.

.. image:: if_ppf_layout.png

Floorplan
---------

Each stage is a cluster of its four caps in a square, one phase in each corner. The four
rppd lie across the arms of the cross between the caps, and each one lands directly on the
top plate of one cap and the bottom plate of the next cap counterclockwise, which is the
stage's own wiring. Phase k of stage s sits at corner k - s, so every cap is linked to the
cap at the same corner of the next stage. Filter A is a row of its four clusters, stage 1
at the left end and stage 4 next to the centre. Filter B is filter A turned by half a turn
about the centre of the array, so B's twin of every element sits at the point reflection
of A's, and a linear gradient gives the two twins equal and opposite errors.

The array is 1266.1 x 268.0 um (0.339 mm2). Neighbouring clusters are 20 um apart, which
keeps the side coupling between the facing plates of two stages small.

Wiring
------

The links between stages run in two channels, one over the upper row of caps and one
under the lower row. Each cap has two risers on its outer edge: the top plate rises to the
link that leaves it, and a tab of the bottom plate rises through TopVia1 to the link that
arrives. Links of the left column run on the level nearer the caps and links of the right
column 12 um further out, with a grounded TopMetal2 shield between the two levels. The
risers of the nearer level take a 12 um sideways step, and every link riser runs on 6 um past
its pad, so that every phase of a stage has the same riser length, the same vias and the
same crossings. Every link is a straight TopMetal2 line of one length for all four
phases.

The stage 1 inputs rise straight to the array edge above and below stage 1, and two
grounded strips cross them as the links of an earlier stage would cross a link. The
stage 4 outputs of each filter are joined on TopMetal1 next to the centre, and out_p and
out_n cross the centre once to reach the other filter, each with the same length and the
same two TopVia2 arrays.

Dummies and substrate tie
-------------------------

One ring of dummy caps surrounds the array: one above and one below every cap column, one
at each end of the cap rows, and one at each corner. The dummies are 10 um deep, which
keeps the etch neighbourhood of the edge caps and adds about 16,000 um2 of MIM rather than
the 48,000 um2 that full-size dummies would. Both plates of every dummy are tied to vss.
A ring of pSD Activ under Metal1 runs around everything and is the substrate tie.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - a_i_p, a_q_p
     - TopMetal2
     - upper edge, above stage 1 of A
   * - a_i_n, a_q_n
     - TopMetal2
     - lower edge, below stage 1 of A
   * - b_i_n, b_q_n
     - TopMetal2
     - upper edge, above stage 1 of B
   * - b_i_p, b_q_p
     - TopMetal2
     - lower edge, below stage 1 of B
   * - out_n, out_p
     - TopMetal2
     - upper and lower edge at the centre
   * - vss
     - Metal1
     - substrate ring, left side

Wiring figures
--------------

``make layout`` prints, from the script's own geometry, the wire resistance from each
element end to the centre of its node and a capacitance estimate per node. The centre of
a node between two stages is the middle of its link, of a stage 1 input the top of its
riser, and of a stage 4 output the top plate of that phase's cap. Plates are taken as
equipotential. The sheet and via resistances are the kit's typical values, and the
capacitance is a line-over-substrate estimate plus the overlap of other nodes' wires, so it
is meant for the comparison between phases rather than as a total. The script exits with
an error if a limit is broken, and it also refuses an rppd whose drawn length or width
differs from the schematic, because LVS does not compare resistor bodies.

Series wire resistance, the same for all four phases and for both filters:

.. list-table::
   :header-rows: 1

   * - Stage
     - Limit (0.2 % of R)
     - rppd
     - cap_cmim
   * - 1
     - 1.966 ohm
     - 1.402 ohm
     - 0.773 ohm
   * - 2
     - 2.756 ohm
     - 1.793 ohm
     - 1.164 ohm
   * - 3
     - 3.864 ohm
     - 1.771 ohm
     - 1.141 ohm
   * - 4
     - 5.418 ohm
     - 1.275 ohm
     - 0.645 ohm

Wire capacitance per node, from the extracted netlist that every sign-off row simulates
(``make layout-spread``, which runs the block bench at typical and reads its netlist with
``scripts/if_ppf_spread.py``, 2026-12-23). The spread is the largest minus the smallest
of the four phases of a node, and the bound is 0.3 % of the stage capacitor, or of the
smaller one where a node joins two stages. The script fails when a spread exceeds its
bound, and ``make signoff`` runs it on the netlist of each sign-off run.

.. list-table::
   :header-rows: 1

   * - Nodes
     - To vss
     - Spread
     - To other nodes
     - Spread
     - Bound
   * - stage 1 inputs
     - 38.81 fF
     - 0.24 fF
     - 7.26 fF
     - 0.45 fF
     - 10.34 fF
   * - stage 1 outputs
     - 59.97 fF
     - 1.60 fF
     - 15.36 fF
     - 0.79 fF
     - 8.74 fF
   * - stage 2 outputs
     - 60.39 fF
     - 1.98 fF
     - 15.12 fF
     - 1.22 fF
     - 8.74 fF
   * - stage 3 outputs
     - 53.44 fF
     - 1.78 fF
     - 14.20 fF
     - 1.09 fF
     - 5.65 fF
   * - out_p, out_n
     - 108.72 fF
     - 0.34 fF
     - 39.81 fF
     - 0.06 fF
     - 5.65 fF

Filters A and B give the same figures within 0.03 fF. The spread to vss lies between the
i_p, q_p pair and the i_n, q_n pair of each node, and B carries the same spread as A, so the
point reflection copies it rather than cancelling it. Because it is the same in A and B and
well inside its bound, it turns no image into the wanted sequence at first order.
``make layout`` also prints a line-over-substrate estimate per node from the script's own
geometry (0.33 fF between phases), which is meant only to compare drawing variants.

Sign-off
--------

``signoff run signoff/if_ppf.toml`` on 2026-12-22 gave SIGNOFF PASS: zero DRC errors in
the kit's KLayout deck, LVS matching 64 devices and 11 ports, 2557 fF of extracted
wiring, and the planted fault (one stage 2 rppd of filter A turned end for end) caught
by LVS. The band rejection of the four-phase block bench on the extracted filter:

.. list-table::
   :header-rows: 1

   * - Corner
     - Schematic
     - Extracted
   * - typical
     - 82.7 dB
     - 79.6 dB
   * - rc_high (res and cap wcs, 105 C)
     - 75.6 dB
     - 73.0 dB
   * - rc_low (res and cap bcs, -40 C)
     - 82.7 dB
     - 82.8 dB

The row is at least 70 dB at every corner. Note that the schematic already loses 7 dB at
rc_high, where the RC product lies beyond the range that the poles were placed for.
