Matching
========

Image rejection under mismatch is set by the four IF paths ahead of the IF filters. An
error δ in one path puts about δ/4 of the image into the wanted sequence, and nothing
downstream removes it. This page records how the error was split between the blocks, what
was changed, and the 16-sample runs that judge the result. Every figure here is from the
chain bench at the corner named, on the schematic, with the kit's mismatch models.

Split by block group
--------------------

``make split`` runs ``scripts/mismatch_split.py`` once for each group. The script copies
the project into ``build/mismatch_split/``, sets ``mm_ok=0`` on every kit device outside
the group, and runs the chain at typical with 16 samples of seed 11 (samples 110001 to
110016, which CI does not use). The same seed draws the same values for each device in
every group, so the groups can be compared sample by sample.

The split was run on the first cut (1 pF IF hold capacitor in each mixer, 704/0.2 um IF
input pair) on 2026-12-22. The figure is the worst IF point of each sample.

.. list-table::
   :header-rows: 1

   * - Mismatch in
     - Worst of 16
     - Median
   * - Switches (mixer)
     - 42.5 dB
     - 49.1 dB
   * - IF amplifiers and if_bias
     - 51.5 dB
     - 61.3 dB
   * - RF and LO filters and lo_bias
     - 73.0 dB
     - 76.5 dB
   * - IF filters (schematic)
     - 65.0 dB
     - 73.6 dB

The nominal chain reads 76.2 dB, so the RF and LO filters add nothing that the chain can
see. The switches alone reproduce the whole held-out result of the first cut (worst
40.9 dB, median 49.6 dB with every block mismatched), and are the group to redesign.

Sensitivity of one device
-------------------------

To choose the change, one device at a time was made 2 nm longer (one sigma of the kit's
length mismatch) in a single two-tone run at typical, wanted at 36.125 MHz and image at
40.125 MHz. The leak is the change of the image-to-wanted phasor at the output.

.. list-table::
   :header-rows: 1

   * - Design
     - Device
     - Leak, one sigma
   * - First cut
     - One switch
     - -67.9 dB
   * - Hold capacitor removed
     - One switch
     - -73.4 dB
   * - Hold capacitor removed, IF pair at half width
     - One switch
     - -82.6 dB
   * - Hold capacitor removed, IF pair at half width
     - One IF input device
     - -71.2 dB
   * - Hold capacitor removed, IF pair at half width
     - One IF tail device
     - -80.4 dB

The switch leak follows the pole of the IF node. That node is charged through the RF
filter and a switch for half of each LO period and carries the hold capacitor and the IF
pair's gate and Miller capacitance, about 3.9 pF a side in the first cut, which puts the
pole near 40 MHz. A change of R_on then moves the path's gain and phase at the IF almost
one for one. Without the hold capacitor and with the pair at half width the node carries
about 1 pF and the pole moves well above the band. The IF input device is then the
largest single term. Its current is fixed by its own tail, so its threshold does not
reach the gain, but its length does, through gm.

These single runs are a design aid and are not repeated in CI.
