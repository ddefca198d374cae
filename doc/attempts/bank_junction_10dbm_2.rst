Bank junctions at +10 dBm, attempt 2
====================================

Change: attempt 1's vf (0.37 vdd, in a copy only), with banks that meet the on-resistance
at that vf. Every LO bank switch is 2.75 times wider (44 um a unit, 704 um and 96 fingers
for bit 4), each stage-1 gate capacitor XCg 1.66 times wider, the off level vhi raised from
0.65 to 0.71 vdd (XRhi_top 9.9 um) for the inner nodes, and the fixed stage capacitors drawn
smaller by the added off-state bridge (105.6 fF in stage 1 and 88.8 fF in stage 2, from
.ac runs of one phase's bank at typical), so 16.43 um and 20.37 um sides.

Runs, each in the copy (2026-12-24):

- ``signoff sim signoff/downconverter.toml bank_stress --corner slow_cold --samples 0 -j 2
  --at plo_dbm=6,10 --at fch_mhz=474,1220``
- ``signoff sim signoff/downconverter.toml bank_stress --corner fast_cold --samples 0 -j 2
  --at temp=105 --at plo_dbm=10 --at fch_mhz=474,1220``
- ``signoff sim signoff/downconverter.toml lo_conduction --corner slow_hot,typical
  --samples 0 -j 2 --at plo_dbm=6 --at fch_mhz=1220``

Result: every bank row is met, but the wider switches' junctions put about 0.47 pF more on
each stage-1 node, and the LO at the gates falls by 2.2 dB.

.. list-table::
   :header-rows: 1

   * - Figure
     - Attempt 2
     - As drawn
   * - Lowest junction, slow_cold, +10 dBm, 1220 MHz mode and channel 21
     - +0.094 V, +0.077 V
     - -0.101 V, -0.087 V
   * - Lowest junction, slow_hot, +10 dBm, 1220 MHz mode and channel 21
     - +0.098 V, +0.079 V
     - -0.066 V, -0.057 V
   * - Largest unit's on-resistance, slow_cold, +6 dBm, channel 21
     - 8.25 ohm
     - 8.02 ohm
   * - ff, 1.32 V, 105 C, +10 dBm: gate-to-channel, junction, on-resistance
     - 1.151 V, +0.181 V, 6.76 ohm
     - 1.170 V, +0.155 V, 6.76 ohm
   * - Gate crest, typical, +6 dBm (lo_conduction)
     - 0.186 V
     - 0.241 V
   * - Conduction, i and q switch, typical, +6 dBm
     - 22.5 %, 22.6 %
     - 23.7 %, 23.8 %
   * - Conduction, i and q switch, slow_hot, +6 dBm
     - 16.7 %, 17.1 %
     - 20.5 %, 20.7 % (CI run of 2026-12-23)

The as-drawn figures at the slow corners are bank_stress runs of the committed cells on
2026-12-24, those at ff come from the CI run of 2026-12-23, and the crest and conduction at
typical from lo_conduction on the committed cells on 2026-12-24. The loss of gate amplitude takes conduction
at slow_hot further below its 22 % row and costs matching, so the arrangement was not
adopted. The band code table was not regenerated for it, and the chain's gain was not run.
