Bank junctions at +10 dBm, attempt 3
====================================

Change: the banks as drawn, with the off level vhi raised from 0.65 to 0.71 vdd
(XRhi_top 13 um to 9.9 um) so that the stage-1 inner nodes clear their 0.70 V swing, and a
filter DC that follows the LO level. The replica's vf is kept at +6 dBm, where the largest
unit needs its overdrive, and attempt 1's 0.37 vdd stands for the vf at +10 dBm. Both are
copies of the project; the vf that follows the LO would be a change of the vf network.

Runs, each ``signoff sim signoff/downconverter.toml bank_stress --samples 0`` in the copies
(2026-12-24):

- vf at 0.37 vdd and vhi at 0.71 vdd: ``--corner slow_cold -j 2 --at plo_dbm=10 --at
  fch_mhz=474,1220``
- the replica's vf and vhi at 0.71 vdd: ``--corner slow_cold -j 1 --at plo_dbm=6,10 --at
  fch_mhz=474,1220`` and ``--corner fast_cold -j 1 --at temp=105 --at plo_dbm=10 --at
  fch_mhz=474,1220``

.. list-table::
   :header-rows: 1

   * - Figure
     - vf 0.37 vdd at +10 dBm
     - Replica vf
   * - Lowest junction, slow_cold, +10 dBm, 1220 MHz mode and channel 21
     - +0.027 V, +0.034 V
     - -0.101 V, -0.087 V
   * - Lowest junction, slow_hot, +10 dBm, 1220 MHz mode and channel 21
     - +0.028 V, +0.035 V
     - -0.066 V, -0.057 V
   * - Largest forward junction current, slow_cold and slow_hot, +10 dBm
     - none (every junction reverse)
     - 1.4e-16 A and 7.5e-12 A
   * - Lowest junction, slow_cold, +6 dBm, 1220 MHz mode and channel 21
     - not run
     - +0.036 V, +0.044 V
   * - Largest unit's on-resistance, slow_cold, +6 dBm, channel 21
     - not run
     - 8.02 ohm
   * - ff, 1.32 V, 105 C, +10 dBm: gate-to-channel, junction, on-resistance
     - not run
     - 1.249 V, +0.155 V, 6.76 ohm

Result: with a vf that rises from the replica's value at +6 dBm to 0.40 V at the slow
corners with +10 dBm, the banks as drawn meet the junction, on-resistance and gate stress
budgets together and cost no gate amplitude. The raised vhi adds 0.08 V of gate stress at
ff, 1.32 V, 105 C (1.249 V against 1.170 V, under 1.32 V) and moves the code-0 bridge by
under 0.5 fF. The vf network is another block, so on the committed cells the two rows at
+10 dBm stay missed at -0.101 V and -0.066 V, and vhi stays at 0.65 vdd until the vf that
follows the LO is drawn.

The same copy with vf at 0.37 vdd also mends the fall of rejection at slow_hot with +10 dBm:
run to 4.25 us, the chain reads 71.7 dB against 64.5 dB for the committed cells (Design notes,
"Rejection at +10 dBm read while the gate bias settles").
