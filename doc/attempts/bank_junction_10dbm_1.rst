Bank junctions at +10 dBm, attempt 1
====================================

Change: the LO filter's DC raised, banks as drawn. In a copy of the project the replica
XMrep and XRrep were replaced by an rppd divider that sets vf at 0.37 vdd (0.40 V at
1.08 V, 0.44 V at 1.2 V, 0.49 V at 1.32 V), against 0.27 V at slow_cold and 0.30 V at
slow_hot from the replica. This change lies in the vf network, so it was run as a copy only:

.. code-block:: text

   -XMrep vdd vdd vf vss sg13_lv_nmos w=1u l=0.13u
   -XRrep vf vss vss rppd w=1u l=20.5u b=0
   +XRtopv vdd vf vss rppd w=1u l=16.5u b=0
   +XRrep vf vss vss rppd w=1u l=9.6u b=0

Run: ``signoff sim signoff/downconverter.toml bank_stress --corner slow_cold --samples 0
-j 1 --at plo_dbm=6,10 --at fch_mhz=474,1220`` in the copy (2026-12-24). The runs at
temp=105 are ss, 1.08 V, 105 C, which is slow_hot.

Result: the stage-1 nodes clear, but the inner node of the top stage-1 unit now sets the
lowest junction, because it swings by 0.70 V about vhi (0.65 vdd) and sags by up to 45 mV
at 105 C through the off switch's leakage. The largest unit's on-resistance rises to
25.4 ohm against 10 ohm, because its Vgs is vdd - vf.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow_cold
     - slow_hot
   * - Lowest junction, +10 dBm, 1220 MHz mode
     - -0.010 V (XMb1c4)
     - -0.008 V (XMb1c4)
   * - Lowest junction, +10 dBm, channel 21
     - +0.034 V
     - +0.035 V
   * - Lowest junction, +6 dBm, 1220 MHz mode
     - +0.166 V
     - +0.166 V
   * - Largest unit's on-resistance, +6 dBm, channel 21
     - 25.4 ohm
     - 16.7 ohm
   * - Largest gate-to-channel voltage, +10 dBm
     - 0.997 V
     - 0.995 V

The on-resistance row (10 ohm at slow_cold with +6 dBm) is missed by 2.5 times.
