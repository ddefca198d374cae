Datasheet
=========

The downconverter takes one DVB-T channel from a 100 ohm differential source and brings it
to a 36.125 MHz IF, while it rejects the image 72.25 MHz below the channel across 32.125 to
40.125 MHz of IF. It is a double-quadrature passive mixer of sg13_lv devices on IHP SG13G2
at 1.2 V. RC polyphase filters make the RF and LO quadrature, four PMOS IF amplifiers
drive two four-stage IF polyphase filters with staggered poles, and the two filters add
into one differential output. A static 5-bit code tunes the RF and LO filters, so the
same block takes UHF channels 21 to 69 (474 to 858 MHz) and the 1220 MHz channel. The LO
always sits 36.125 MHz below the channel centre.

Every figure on this page names its run. "CI" means the ``.ci/run`` of commit 88eccd1 on a clean clone with an
empty HOME (2026-12-25), read from build/signoff/downconverter/spec/ and the model bench's
logs there. The chain rows simulate every
block from its schematic except the IF filters, which are extracted from their drawn array
(capacitance only).

Subcircuit and ports
--------------------

The block is the subcircuit ``downconverter`` in cells/downconverter.spice, which includes
one file a block from cells/:

.. code-block:: text

   .subckt downconverter vdd vss rfp rfn lop lon outp outn band0 band1 band2 band3 band4

.. list-table::
   :header-rows: 1

   * - Port
     - Function
   * - vdd, vss
     - Supply, 1.2 V (1.08 to 1.32 V), and ground
   * - rfp, rfn
     - RF input from a 100 ohm differential source, AC coupled on chip
   * - lop, lon
     - LO input from a 100 ohm differential source, +6 to +10 dBm, +8 dBm nominal, AC
       coupled on chip
   * - outp, outn
     - Differential IF output, for a load of 2 pF in parallel with 10 kohm
   * - band0 to band4
     - Band code, band0 the least significant bit, each held at vss or vdd while the
       block runs

The band pins drive only gates, through 200 kohm, and draw no DC. Hold them static: a code
change retunes both filters and moves the gate bias, which then settles again (see Bias
settling below).

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - vdd
     - Temperature
     - Resistors and capacitors
   * - typical
     - tt
     - 1.2 V
     - 25 C
     - typical
   * - slow_cold
     - ss
     - 1.08 V
     - -40 C
     - wcs
   * - slow_hot
     - ss
     - 1.08 V
     - 105 C
     - wcs
   * - fast_cold
     - ff
     - 1.32 V
     - -40 C
     - bcs

The LO is a sine. The gate bias follows the LO amplitude, so the switches conduct for about
a quarter of the LO period over the LO range of +6 to +10 dBm. The chain, compression, noise
and model rows are signed off at +8 dBm. The rows at the ends of the range are the
conduction rows at +6 and +10 dBm at every corner, the band switch rows, rejection and
conduction under mismatch at slow_cold with +6 dBm, and rejection at typical with +10 dBm.
The LO level sweep (``make lo-level``, 2026-12-25) holds conduction, gain and rejection
without mismatch at every level from +4 dBm up, so +6 dBm leaves 2 dB of margin. From +6 to
+10 dBm, at every corner, at the 1220 MHz mode and at channels 21 and 69, the switches
conduct for 23.4 to 26.3 % of the period (lo_conduction, 2026-12-24; Design notes, Gate
bias tracking over the corners).

Band code
---------

Set the code of the channel from this table. It is copied from cells/band_table.csv, which
scripts/band_table.py generates by sweeping all 32 codes in .ac runs of the loaded LO
filter at RC x 0.80, 1.00 and 1.23 about the typical corner and keeping the code with the
smallest worst gate phase error. The last column is that worst error. The tuning bench
checks the same codes at every corner in CI (rows lo_phase_error_typical and
lo_phase_error).

.. list-table::
   :header-rows: 1
   :widths: 15 20 20 15 30

   * - Channel
     - Centre (MHz)
     - LO (MHz)
     - Code
     - Worst gate phase error (deg)
   * - 21
     - 474
     - 437.875
     - 30
     - 0.68
   * - 22
     - 482
     - 445.875
     - 29
     - 0.71
   * - 23
     - 490
     - 453.875
     - 28
     - 0.75
   * - 24
     - 498
     - 461.875
     - 28
     - 0.71
   * - 25
     - 506
     - 469.875
     - 27
     - 0.66
   * - 26
     - 514
     - 477.875
     - 26
     - 0.67
   * - 27
     - 522
     - 485.875
     - 25
     - 0.74
   * - 28
     - 530
     - 493.875
     - 25
     - 0.71
   * - 29
     - 538
     - 501.875
     - 24
     - 0.64
   * - 30
     - 546
     - 509.875
     - 23
     - 0.73
   * - 31
     - 554
     - 517.875
     - 23
     - 0.71
   * - 32
     - 562
     - 525.875
     - 22
     - 0.66
   * - 33
     - 570
     - 533.875
     - 21
     - 0.77
   * - 34
     - 578
     - 541.875
     - 21
     - 0.66
   * - 35
     - 586
     - 549.875
     - 20
     - 0.73
   * - 36
     - 594
     - 557.875
     - 20
     - 0.70
   * - 37
     - 602
     - 565.875
     - 19
     - 0.71
   * - 38
     - 610
     - 573.875
     - 19
     - 0.72
   * - 39
     - 618
     - 581.875
     - 18
     - 0.70
   * - 40
     - 626
     - 589.875
     - 18
     - 0.72
   * - 41
     - 634
     - 597.875
     - 17
     - 0.71
   * - 42
     - 642
     - 605.875
     - 17
     - 0.70
   * - 43
     - 650
     - 613.875
     - 16
     - 0.74
   * - 44
     - 658
     - 621.875
     - 16
     - 0.67
   * - 45
     - 666
     - 629.875
     - 15
     - 0.78
   * - 46
     - 674
     - 637.875
     - 15
     - 0.64
   * - 47
     - 682
     - 645.875
     - 15
     - 0.77
   * - 48
     - 690
     - 653.875
     - 14
     - 0.70
   * - 49
     - 698
     - 661.875
     - 14
     - 0.70
   * - 50
     - 706
     - 669.875
     - 13
     - 0.79
   * - 51
     - 714
     - 677.875
     - 13
     - 0.65
   * - 52
     - 722
     - 685.875
     - 13
     - 0.74
   * - 53
     - 730
     - 693.875
     - 12
     - 0.76
   * - 54
     - 738
     - 701.875
     - 12
     - 0.63
   * - 55
     - 746
     - 709.875
     - 12
     - 0.76
   * - 56
     - 754
     - 717.875
     - 11
     - 0.75
   * - 57
     - 762
     - 725.875
     - 11
     - 0.63
   * - 58
     - 770
     - 733.875
     - 11
     - 0.76
   * - 59
     - 778
     - 741.875
     - 10
     - 0.78
   * - 60
     - 786
     - 749.875
     - 10
     - 0.65
   * - 61
     - 794
     - 757.875
     - 10
     - 0.72
   * - 62
     - 802
     - 765.875
     - 9
     - 0.82
   * - 63
     - 810
     - 773.875
     - 9
     - 0.70
   * - 64
     - 818
     - 781.875
     - 9
     - 0.67
   * - 65
     - 826
     - 789.875
     - 9
     - 0.79
   * - 66
     - 834
     - 797.875
     - 8
     - 0.78
   * - 67
     - 842
     - 805.875
     - 8
     - 0.67
   * - 68
     - 850
     - 813.875
     - 8
     - 0.70
   * - 69
     - 858
     - 821.875
     - 8
     - 0.81
   * - 1220 MHz mode
     - 1220
     - 1183.88
     - 0
     - 0.81

With the LO running, lo_conduction reads the gates' phase error from the transient as well.
At the 1220 MHz mode it reads 0.40 deg at typical, 0.90 deg at slow_cold and 1.01 deg at
slow_hot (CI, +6 dBm), above the tuning bench's figures. The two differ in that the
transient carries the switches' gate load over the whole LO cycle, where the .ac runs take
it at one bias point. The rejection rows include the transient's error.

Interface
---------

Conversion gain is the differential IF voltage at outp and outn, into the 2 pF and 10 kohm
load, over the open-circuit EMF of the RF source. A matched source delivers half its EMF to
a 100 ohm input, so a gain read against the port voltage is 6 dB higher than this one.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
     - Run
   * - RF input impedance, channel 21
     - 106.9 - j171.6 ohm
     - ``make ports``, typical, 2026-12-23
   * - RF input impedance, channel 45
     - 105.1 - j152.8 ohm
     - ``make ports``, typical, 2026-12-23
   * - RF input impedance, channel 69
     - 99.1 - j140.4 ohm
     - ``make ports``, typical, 2026-12-23
   * - RF input impedance, 1220 MHz mode
     - 91.8 - j128.1 ohm
     - ``make ports``, typical, 2026-12-23
   * - LO input impedance at +8 dBm, channel 21
     - 106.0 - j173.9 ohm
     - ``make ports``, typical, 2026-12-23
   * - LO input impedance at +8 dBm, channel 45
     - 102.1 - j151.7 ohm
     - ``make ports``, typical, 2026-12-23
   * - LO input impedance at +8 dBm, channel 69
     - 95.3 - j138.0 ohm
     - ``make ports``, typical, 2026-12-23
   * - LO input impedance at +8 dBm, 1220 MHz mode
     - 86.5 - j124.5 ohm
     - ``make ports``, typical, 2026-12-23
   * - Output common mode
     - 0.453 V at typical, 0.400 to 0.503 V over the corners
     - CI, if_op
   * - Lowest LO level
     - +6 dBm (conduction, gain and rejection hold from +4 dBm without mismatch)
     - ``make lo-level``, 2026-12-25
   * - Bias settling after the LO starts
     - 253 ns, gates within 1 mV
     - ``make settling``, 2026-12-25
   * - Supply current
     - 7.0 mA at typical (8.40 mW)
     - chain, typical, 2026-12-24

The port impedances are differential and taken at the fundamental while the LO runs (the
LO port is a large-signal impedance at the LO level given). Output common mode is set by
the IF amplifiers' loads to vss, so it follows vdd; a DC-coupled next stage must take its
input at that level.

Bias settling. The operating point has no LO, so the gate bias starts high and settles when
the LO starts. lo_bias drives vblo and the LO filter's DC from two low-impedance loops, and
the gates take vblo through 4.5 kohm behind the LO filter's 5 pF coupling capacitors. Allow
0.26 us after the LO starts or the code changes before you read the IF. The table gives the
time after the LO starts at which each quantity's mean over whole LO periods stays within
1 mV of its final value (0.2 % for conduction), from 1.5 us runs with the LO alone
(``make settling``, which prints it). lo_conduction reads 0.4 to 0.5 us and prints the
gates' drift over its last 100 ns, 0.17 mV or less at every corner and level.

.. list-table:: Settling after the LO starts, LO alone
   :header-rows: 1

   * - Corner
     - Channel
     - LO
     - Gates within 1 mV
     - vblo within 1 mV
     - vcm within 1 mV
     - Conduction within 0.2 %
     - Conduction of an i switch, settled
   * - typical
     - 1220 MHz
     - +6 dBm
     - 174 ns
     - 39 ns
     - 0 ns
     - 202 ns
     - 24.23 %
   * - typical
     - 1220 MHz
     - +10 dBm
     - 206 ns
     - 106 ns
     - 71 ns
     - 215 ns
     - 24.07 %
   * - slow_cold
     - 1220 MHz
     - +6 dBm
     - 217 ns
     - 95 ns
     - 0 ns
     - 249 ns
     - 26.03 %
   * - slow_cold
     - 1220 MHz
     - +10 dBm
     - 253 ns
     - 158 ns
     - 87 ns
     - 256 ns
     - 24.75 %
   * - slow_hot
     - 1220 MHz
     - +6 dBm
     - 210 ns
     - 50 ns
     - 0 ns
     - 242 ns
     - 23.43 %
   * - slow_hot
     - 1220 MHz
     - +10 dBm
     - 246 ns
     - 119 ns
     - 67 ns
     - 249 ns
     - 23.94 %
   * - fast_cold
     - 1220 MHz
     - +6 dBm
     - 138 ns
     - 30 ns
     - 0 ns
     - 161 ns
     - 25.28 %
   * - fast_cold
     - 1220 MHz
     - +10 dBm
     - 156 ns
     - 80 ns
     - 73 ns
     - 175 ns
     - 24.53 %

Area. Only the IF filter array is drawn so far: 1266.1 x 268.0 um (0.339 mm2, ``make
layout``). The RF and LO filters, the switches and the bias cells are not drawn, so the
block's area is not known yet.

Performance
-----------

The rows of both sign-off configurations, as signoff prints them. Every row that reads
"missed" is listed in signoff/pending with its reason and best figure.

.. results table: begin

Generated by scripts/results_table.py from the .ci/run of commit 88eccd1 on a clean clone with an empty HOME (2026-12-25).

.. list-table::
   :header-rows: 1
   :widths: 40 14 14 18 14

   * - Row
     - Limit
     - Worst
     - Where
     - Status
   * - Image rejection at 32.125 MHz IF, every corner, mismatch
     - at least 40 dB
     - 51.386 dB
     - fast_cold sample 4
     - met on the schematic
   * - Image rejection at 36.125 MHz IF, every corner, mismatch
     - at least 40 dB
     - 50.505 dB
     - fast_cold sample 4
     - met on the schematic
   * - Image rejection at 40.125 MHz IF, every corner, mismatch
     - at least 40 dB
     - 49.274 dB
     - fast_cold sample 4
     - met on the schematic
   * - Image rejection at 32.125 MHz IF, typical, no mismatch
     - at least 48 dB
     - 79.638 dB
     - typical
     - met on the schematic
   * - Image rejection at 36.125 MHz IF, typical, no mismatch
     - at least 48 dB
     - 76.697 dB
     - typical
     - met on the schematic
   * - Image rejection at 40.125 MHz IF, typical, no mismatch
     - at least 48 dB
     - 82.507 dB
     - typical
     - met on the schematic
   * - Image rejection, worst IF point, typical (stretch)
     - at least 55 dB
     - 76.697 dB
     - typical
     - met on the schematic (stretch)
   * - Conversion gain, IF voltage over available source voltage, worst IF point
     - at least -16 dB
     - -13.808 dB
     - slow_hot
     - met on the schematic
   * - Supply power
     - at most 10 mW
     - 8.404 mW
     - typical
     - met on the schematic
   * - Input 1 dB compression point
     - at least -20 dBm
     - -6.05 dBm
     - slow_cold
     - met on the schematic
   * - Largest gate-to-channel voltage of any switch, LO at +10 dBm
     - at most 1.32 V
     - 0.56302 V
     - slow_cold
     - met on the schematic
   * - Phase margin of the IF bias reference loop
     - at least 60 deg
     - 74.682 deg
     - fast_cold
     - met on the schematic
   * - Model conversion gain against the transistors (model)
     - at most 1 dB
     - 0.5485 dB
     - slow_cold
     - met on the schematic
   * - Change of model image rejection over absolute R error of -20 to +20 percent (model)
     - at most 3 dB
     - 23.46 dB
     - fast_cold
     - missed on the schematic
   * - Noise figure, estimate from .noise (stretch)
     - at most 22 dB
     - 22.041 dB
     - typical
     - missed on the schematic (stretch)
   * - Gate-to-channel voltage read with the LO raised to +22 dBm
     - at least 1.32 V
     - 1.5976 V
     - typical plo_dbm=22
     - met on the schematic
   * - Phase margin of the vblo loop of the gate bias
     - at least 60 deg
     - 74.733 deg
     - fast_cold
     - met on the schematic
   * - Phase margin of the LO filter DC loop of the gate bias
     - at least 60 deg
     - 93.687 deg
     - slow_cold
     - met on the schematic
   * - Largest difference of vcm, vblo and vf between a gate bias powered up from a ramp and one at a steady supply
     - at most 1 mV
     - 2.4305e-06 mV
     - slow_hot
     - met on the schematic
   * - Share of the LO period in which a switch's Vgs exceeds its model threshold
     - at least 22, at most 28 %
     - 23.778 %
     - slow_hot
     - met on the schematic
   * - Smallest source-drain voltage of the IF amplifier input pairs
     - at least 0.25 V
     - 0.35316 V
     - fast_cold
     - met on the schematic
   * - IF amplifier tail source-drain voltage above its saturation voltage
     - at least 0.05 V
     - 0.12402 V
     - slow_hot
     - met on the schematic
   * - IF filter rejection, band minimum at the corner's own RC
     - at least 70 dB
     - 72.964 dB
     - slow_hot
     - met
   * - IF filter rejection, band minimum with the typical sheet resistance times 0.80
     - at least 70 dB
     - 81.992 dB
     - typical
     - met
   * - IF filter rejection, band minimum with the typical sheet resistance times 1.23
     - at least 70 dB
     - 72.707 dB
     - typical
     - met
   * - Filters A and B together over filter A alone, wanted sequence
     - at least 5.9, at most 6.1 dB
     - 6.0206 dB
     - typical
     - met
   * - Image rejection, worst IF point, typical, no mismatch, LO at +10 dBm
     - at least 48 dB
     - 72.391 dB
     - typical plo_dbm=10
     - met on the schematic
   * - Model conversion gain against the transistors at typical (model)
     - at most 1 dB
     - 0.5065 dB
     - typical
     - met on the schematic
   * - Share of the LO period in which an i-phase switch's Vgs exceeds its model threshold, LO alone at +6 dBm
     - at least 22, at most 28 %
     - 23.391 %
     - slow_hot plo_dbm=6
     - met on the schematic
   * - Share of the LO period in which a q-phase switch's Vgs exceeds its model threshold, LO alone at +6 dBm
     - at least 22, at most 28 %
     - 23.688 %
     - slow_hot plo_dbm=6
     - met on the schematic
   * - Share of the LO period in which an i-phase switch's Vgs exceeds its model threshold, LO alone at +10 dBm
     - at least 22, at most 28 %
     - 23.918 %
     - slow_hot plo_dbm=10
     - met on the schematic
   * - Share of the LO period in which a q-phase switch's Vgs exceeds its model threshold, LO alone at +10 dBm
     - at least 22, at most 28 %
     - 24.246 %
     - slow_hot plo_dbm=10
     - met on the schematic
   * - Image rejection, worst IF point, slow_cold, mismatch, LO at +6 dBm
     - at least 40 dB
     - 48.769 dB
     - slow_cold plo_dbm=6 sample 4
     - met on the schematic
   * - Share of the LO period in which an i-phase switch's Vgs exceeds its model threshold, LO alone, slow_cold, mismatch, +6 and +10 dBm
     - at least 22, at most 28 %
     - 26.847 %
     - slow_cold plo_dbm=6 sample 1
     - met on the schematic
   * - Share of the LO period in which a q-phase switch's Vgs exceeds its model threshold, LO alone, slow_cold, mismatch, +6 and +10 dBm
     - at least 22, at most 28 %
     - 26.681 %
     - slow_cold plo_dbm=6 sample 2
     - met on the schematic
   * - Image rejection, worst IF point, channel 45 (666 MHz), typical, no mismatch
     - at least 48 dB
     - 75.662 dB
     - typical fch_mhz=666
     - met on the schematic
   * - Conversion gain, worst IF point, channel 45 (666 MHz), typical
     - at least -16 dB
     - -11.821 dB
     - typical fch_mhz=666
     - met on the schematic
   * - Share of the LO period in which a switch's Vgs exceeds its model threshold, channel 45 (666 MHz), typical
     - at least 22, at most 28 %
     - 23.744 %
     - typical fch_mhz=666
     - met on the schematic
   * - Image rejection, worst IF point, channel 21 (474 MHz), slow_hot, no mismatch
     - at least 48 dB
     - 74.774 dB
     - slow_hot fch_mhz=474
     - met on the schematic
   * - Conversion gain, worst IF point, channel 21 (474 MHz), slow_hot
     - at least -16 dB
     - -13.262 dB
     - slow_hot fch_mhz=474
     - met on the schematic
   * - Share of the LO period in which a switch's Vgs exceeds its model threshold, channel 21 (474 MHz), slow_hot
     - at least 22, at most 28 %
     - 23.077 %
     - slow_hot fch_mhz=474
     - met on the schematic
   * - Image rejection, worst IF point, channel 69 (858 MHz), fast_cold, no mismatch
     - at least 48 dB
     - 78.56 dB
     - fast_cold fch_mhz=858
     - met on the schematic
   * - Conversion gain, worst IF point, channel 69 (858 MHz), fast_cold
     - at least -16 dB
     - -10.803 dB
     - fast_cold fch_mhz=858
     - met on the schematic
   * - Share of the LO period in which a switch's Vgs exceeds its model threshold, channel 69 (858 MHz), fast_cold
     - at least 22, at most 28 %
     - 24.43 %
     - fast_cold fch_mhz=858
     - met on the schematic
   * - Share of the LO period in which an i-phase switch's Vgs exceeds its model threshold, LO alone, channels 21 and 69 at +6 and +10 dBm
     - at least 22, at most 28 %
     - 23.664 %
     - slow_hot fch_mhz=858 plo_dbm=6
     - met on the schematic
   * - Share of the LO period in which a q-phase switch's Vgs exceeds its model threshold, LO alone, channels 21 and 69 at +6 and +10 dBm
     - at least 22, at most 28 %
     - 23.892 %
     - slow_hot fch_mhz=858 plo_dbm=6
     - met on the schematic
   * - LO phase error at the 16 gates, worst over every UHF channel and the 1220 MHz mode
     - at most 0.6 deg
     - 0.4628 deg
     - typical
     - met on the schematic
   * - LO phase error at the 16 gates, worst over every UHF channel and the 1220 MHz mode, every corner
     - at most 1 deg
     - 0.77737 deg
     - fast_cold
     - met on the schematic
   * - Largest gate-to-channel voltage of any band switch over the LO cycle, ff at 1.32 V and 105 C, LO at +10 dBm
     - at most 1.32 V
     - 1.1615 V
     - fast_cold fch_mhz=1220 plo_dbm=10 temp=105
     - met on the schematic
   * - Largest gate-to-channel voltage of any band switch over the LO cycle, slow_cold, LO at +6 dBm
     - at most 1.32 V
     - 0.88262 V
     - slow_cold fch_mhz=1220 plo_dbm=6
     - met on the schematic
   * - Largest on-resistance of the largest units' switches over the LO cycle, ff at 1.32 V and 105 C, LO at +10 dBm
     - at most 10 ohm
     - 6.509 ohm
     - fast_cold fch_mhz=474 plo_dbm=10 temp=105
     - met on the schematic
   * - Largest on-resistance of the largest units' switches over the LO cycle, slow_cold, LO at +6 dBm
     - at most 10 ohm
     - 8.1729 ohm
     - slow_cold fch_mhz=474 plo_dbm=6
     - met on the schematic
   * - Lowest junction voltage of any band switch's source or drain over the LO cycle, ff at 1.32 V and 105 C, LO at +10 dBm
     - at least 0 V
     - 0.15817 V
     - fast_cold fch_mhz=1220 plo_dbm=10 temp=105
     - met on the schematic
   * - Lowest junction voltage of any band switch's source or drain over the LO cycle, slow_cold, LO at +6 dBm
     - at least 0 V
     - 0.034862 V
     - slow_cold fch_mhz=1220 plo_dbm=6
     - met on the schematic
   * - Lowest junction voltage of any band switch's source or drain over the LO cycle, slow_cold, LO at +10 dBm
     - at least 0 V
     - -0.097073 V
     - slow_cold fch_mhz=1220 plo_dbm=10
     - missed on the schematic
   * - Lowest junction voltage of any band switch's source or drain over the LO cycle, ss at 1.08 V and 105 C, LO at +10 dBm
     - at least 0 V
     - -0.062621 V
     - slow_hot fch_mhz=1220 plo_dbm=10
     - missed on the schematic
   * - IF filter rejection, band minimum at the corner's own RC, extracted filter
     - at least 70 dB
     - 72.964 dB
     - rc_high
     - met

.. results table: end

Curves
------

Image rejection against IF at each corner, transistors, without mismatch (CI). Read each
line as one corner; the 48 dB limit applies at typical and the 40 dB limit under mismatch:

.. image:: datasheet_rejection.png

Conversion gain against IF at each corner (CI). The slope across the band is the IF
filters' own shape and the IF node's pole:

.. image:: datasheet_gain.png

Gain against input level at slow_cold, the one corner of the compression row (CI). The
1 dB point is where the line crosses the dotted level 1 dB below the small-signal gain:

.. image:: datasheet_compression.png

Band-minimum rejection from the model against a common scale of every rppd, with the
capacitors at each corner and no mismatch (CI, model bench). The spread is the height of
each curve over the range:

.. image:: datasheet_spread.png

Switch conduction against LO level at the four corners, i and q switches, with the LO
alone at the 1220 MHz mode (``make lo-level``, 2026-12-25); the band is the 22 to 28 % row.
Conduction holds the band at every corner from +4 dBm up, and slow_hot, where the gate crest
is smallest, sets that end (22.5 % at +4 dBm, 21.8 % at +3 dBm):

.. image:: datasheet_conduction.png

Rejection and gain against LO level at typical and slow_hot, worst IF point, no mismatch,
from the chain at the 1220 MHz mode (``make lo-level``, 2026-12-25). Rejection stays within
0.6 dB from +2 to +8 dBm at typical. At +10 dBm the chain, at its 16 steps a LO period, reads
72.4 dB at typical and 66.1 dB at slow_hot, against 76.7 and 73.5 dB at +8 dBm. Those
readings depend on the time step and are not properties of the circuit: at 50 steps the
typical point reads 75.5 dB (doc/crossings.rst, LO level). Gain rises by about 0.3 dB a dB
of LO, from -15.1 dB at slow_hot with +2 dBm:

.. image:: datasheet_lo_level.png

Worst rejection without mismatch, model against transistors, one point a corner (CI).
Points on the diagonal agree:

.. image:: datasheet_model_vs_chain.png

Image rejection against UHF channel at typical (``make channels`` for the transistors and
``make model-channels`` for the model, 2026-12-23, with the chain at 21 steps a LO period). The transistor line is the worst of the three
IF points without mismatch at each channel's code; the model gives the same figure and the
rms rejection over mismatch at the kit's sigma, whose median sample reads about 1.6 dB
higher:

.. image:: datasheet_channel_rejection.png

Conversion gain against UHF channel at typical, worst IF point, from the same runs:

.. image:: datasheet_channel_gain.png

The IF filter array as drawn (``make layout``):

.. image:: if_ppf_layout.png

The model
---------

filigree/model.py holds the chain's equations. The RF and LO filters are nodal solves of
their element values, with each stage's bank at the code in use as a series RC across the
stage capacitor and its off-state load on the two nodes. The model bench reads every
element and bank from the kit simulated at the corner. The four RF phases and the eight IF
nodes are solved together over one LO period, switched by a conductance table of the switch
and driven by the LO filter's gate phasors, which gives each path's gain, phase and pole.
The IF amplifier is its open-circuit gain behind its output impedance, and the IF filters
are the nodal solve of filigree/ppf.py with the extracted array's wire capacitance. The
bench compares the model's gain at 36.125 MHz with one single-tone chain run at each corner
at the 1220 MHz code (CI):

.. list-table::
   :header-rows: 1

   * - Corner
     - Model gain
     - Chain gain
     - Gain error
     - Model rejection, worst IF point
     - Spread over R x 0.80 to 1.20
     - rms rejection, kit sigma
     - Noise figure
   * - typical
     - -11.27 dB
     - -11.78 dB
     - 0.51 dB
     - 78.9 dB
     - 6.6 dB
     - 54.8 dB
     - 21.6 dB
   * - slow_cold
     - -10.63 dB
     - -11.18 dB
     - 0.55 dB
     - 78.8 dB
     - 21.4 dB
     - 54.8 dB
     - 20.0 dB
   * - slow_hot
     - -12.86 dB
     - -13.31 dB
     - 0.45 dB
     - 77.6 dB
     - 21.6 dB
     - 55.0 dB
     - 23.6 dB
   * - fast_cold
     - -10.02 dB
     - -10.55 dB
     - 0.53 dB
     - 80.3 dB
     - 23.5 dB
     - 54.0 dB
     - 19.9 dB

The noise figure column is the model's (Design review, R16); the stretch row noise_figure
comes from the noise bench's .noise estimate.

Mismatch in the model draws each switch's threshold, mobility and length, each IF
amplifier's gain through its devices' one-sigma sensitivities, and each IF node's
capacitance, from the kit's mismatch models for the drawn sizes. It leaves out the
mismatch of the RF, LO and IF filter elements. doc/matching.rst compares the model's rms
rejection with 16-sample chain runs.

Longer runs
-----------

These make targets run outside CI, and their results are written in doc/:

.. list-table::
   :header-rows: 1

   * - Target
     - Runs
     - Result
   * - ``make channels``
     - chain at all 49 UHF channels at typical, without mismatch, 21 steps a LO period, on
       the gate bias before its redesign (2026-12-23)
     - rejection 74.3 to 76.2 dB (worst at channel 21), gain -11.79 to -11.66 dB
   * - ``make model-channels``
     - the model at all 49 channels at typical (2026-12-23)
     - rejection 78.3 to 78.6 dB without mismatch, rms 56.8 to 58.3 dB, gain -11.27 to
       -11.14 dB
   * - ``make ports``
     - lo_conduction at typical at channels 21, 45 and 69 and the 1220 MHz mode, +8 dBm, on
       the gate bias before its redesign (2026-12-23)
     - the port impedances above
   * - ``make mismatch16``
     - chain, 16 mismatch samples of seed 11 at typical and slow_hot, 1220 MHz mode, +8 dBm,
       on the gate bias before its fold sink was mended (2026-12-24)
     - worst 53.1 dB and median 58.7 dB at typical, 53.0 and 58.5 dB at slow_hot
       (doc/matching.rst)
   * - ``make mismatch16-10dbm``
     - the same at slow_hot with the LO at +10 dBm, on the same gate bias (2026-12-24)
     - worst 54.1 dB and median 59.3 dB (doc/matching.rst)
   * - ``make mismatch-uhf``
     - the same at channel 21, 21 steps a LO period, on the gate bias before its redesign
       (2026-12-23)
     - worst 53.3 dB and median 59.9 dB at typical, 51.2 and 58.4 dB at slow_hot
   * - ``make crossings``
     - each block's shortest bench at the crossings, with channels 21 and 69
     - doc/crossings.rst

Open items
----------

signoff/pending lists what is not met, each with its best figure. The model's rejection
spread over R x 0.80 to 1.20 misses its 3 dB limit at every corner: at typical the RF
filter's unequal output admittance carries the LO's phase error into the image, and at the
other corners the sweep takes the IF filters outside the RC range they were placed for
(doc/design_notes.rst, Rejection spread over R, analysis).

The noise figure estimate reads 22.04 dB at typical (CI) and fails its 22 dB stretch goal,
which gates nothing. Conduction sits near 24 % at typical, so that slow_cold and slow_hot
keep equal margin under mismatch at +6 dBm, and the IF port's resistance rises with the
shorter conduction (Design notes, "Valley detectors starved at slow_cold under mismatch").
