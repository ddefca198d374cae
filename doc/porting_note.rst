Porting note
============

This downconverter keeps the architecture and frequency plan of the mixer in "A CMOS
image-rejection mixer with 58-dB IRR for DTV receivers" (Yuan, Li, Huang and Wang, Journal
of Semiconductors 30(6), 2009), which was built in 0.18 um CMOS at 1.8 V. A 1183.875 MHz LO
brings the 1220 MHz channel to 36.125 MHz, two-stage RC polyphase filters make the RF and
LO quadrature, four passive double-balanced cells convert, and four-stage polyphase filters
reject the image. On SG13G2 at 1.2 V the RF and LO filters are also tuned by a 5-bit band
code, so that the same core takes UHF channels 21 to 69 (474 to 858 MHz) with the LO
36.125 MHz below the channel centre. This note describes what changed, and why.

The paper's figures are measured unless it says otherwise. The figures of this design are
simulated, and each names its run. "CI" below means the run that the README names under
Results. Gain here is the differential IF voltage over the source's open-circuit EMF
(Design review, second review, case 3). The paper does not state its reference, so the two
gain figures can differ by a definition as well as by the design.

Supply and devices
------------------

.. list-table::
   :header-rows: 1
   :widths: 20 20 15 28 17

   * - Quantity
     - Original
     - Source
     - This design
     - Source
   * - Process
     - 0.18 um 2p6m CMOS
     - Table 1
     - IHP SG13G2, sg13_lv_nmos and sg13_lv_pmos
     - cells/
   * - Supply
     - 1.8 V
     - Table 1
     - 1.2 V (1.08 to 1.32 V)
     - README, Ports
   * - Switch threshold
     - about 0.5 V
     - section 3.3
     - 0.345 V (l = 0.2 um, tt, 27 C, bulk on source)
     - ``python3 scripts/gmid.py --lengths 0.2`` (2026-12-23)
   * - Frequency range
     - 1220 MHz
     - Table 1
     - 1220 MHz and UHF channels 21 to 69, by a 5-bit code
     - cells/band_table.csv
   * - Supply power
     - 11 mW
     - Table 1
     - 8.06 mW (typical)
     - CI
   * - Conversion gain
     - -13.5 dB
     - Table 1
     - -12.2 dB at typical, -13.8 dB worst (slow_hot) at 1220 MHz; -11.8 dB at channel 45
     - CI
   * - Image rejection
     - at least 58 dB
     - Table 1
     - 76.9 dB at typical, 48.2 dB worst of four mismatch samples at every corner; 74.3 to 76.2 dB over the UHF channels at typical (``make channels``)
     - CI
   * - Input 1 dB compression
     - -15 dBm
     - Table 1
     - -5.8 dBm (slow_cold)
     - CI
   * - Noise figure
     - 20 dB (simulated, section 3.4)
     - Table 1
     - 21.5 dB, estimate from .noise (typical)
     - CI

The supply falls to 1.08 V at the slow corners. The filters and switches are passive and
need no headroom of their own, so the lower supply lands on the IF amplifier and on the
gate bias. The amplifier's stack of tail, input device and load must fit in 1.08 V. Its
output sits near I R_D = 0.45 V, and its sources sit one V_SG (about 0.5 V) above an input
at vcm, which leaves the tail a few hundred millivolts. Two rows of the specification
watch this (see the next section).

As in the original, where the amplifiers take most of the power (section 4), nearly all of
the supply power goes to the four IF amplifiers, two 0.8 mA tails each (cells/if_amp.spice).

PMOS IF pair and its bias
-------------------------

The paper amplifies between the mixer core and the IF filter (sections 2 and 3.4) but does
not describe the amplifier. Here each mixer drives an if_amp, a PMOS pair of 352/0.2 um with
split 450/0.5 um tails, 42 ohm of degeneration between the sources and 567 ohm rppd loads
to vss. The inputs are DC coupled to the mixer's IF nodes, which sit at vcm, near 0.3 V
(0.275 V at typical, Design notes, "The LO bias divider loaded the replica").

An NMOS pair cannot take its input at that level. At gm/ID 14 an sg13_lv_nmos of
l = 0.2 um needs a V_GS of about 0.42 V (same gm/ID run as above), and its tail needs its
saturation voltage below that. Raising vcm to make room would lift the switch channels, the
gate bias and the LO crest by the same amount, towards the 1.32 V stress limit, and the
switches' threshold would rise with their source-to-bulk voltage. Coupling capacitors would
add plate capacitance to the IF node, whose pole carries switch mismatch into the image
(Matching, "Sensitivity of one device"). The PMOS pair takes vcm directly. Its n-wells sit
on vdd, because a well on the tail node loaded the degeneration node and left 10.3 dB of
gain against the 12 dB planned (Design notes, "IF amplifier gain with the well on the
source").

The tails are mirrored from if_bias, which forces I_ref = (2/3) vdd / R_ref with
R_ref = 8 kohm (0.1 mA at 1.2 V) through one feedback amplifier, and each tail carries eight
times I_ref. The output common mode 8 I_ref R_D then follows vdd and depends only on the
ratio R_D / R_ref. A resistor from vdd into a diode would give (vdd - V_SG)/R, 1.6 times
higher at typical than at slow_cold (Design review, R1).

.. list-table::
   :header-rows: 1
   :widths: 40 15 20 25

   * - Figure
     - Limit
     - This design
     - Source
   * - Input pair V_SD
     - at least 0.25 V
     - 0.359 V (fast_cold)
     - CI
   * - Tail margin above saturation
     - at least 0.05 V
     - 0.120 V (slow_hot)
     - CI
   * - Phase margin of the IF bias loop
     - at least 60 deg
     - 76.5 deg (fast_cold)
     - CI
   * - Output common mode, four corners
     - none
     - 0.395 to 0.505 V
     - Design review, R1 (``make r1``, first cut, 2026-12-22)

Gate bias generator
-------------------

The paper biases the switch gates at B_LO = V_th - A_LO sin 45 deg (section 3.3, Eq. (7)),
so that each switch conducts for about a quarter of the LO period, where it found the
highest gain. The measured optimum was applied from an adjustable external source
(section 4).

This design makes both terms of Eq. (7) on chip in lo_bias. A threshold replica of one
switch (24/0.2 um, source at vcm, bulk on vss) gives V_th with the switches' body effect; it
runs at the current where its Vgs equals the model threshold, about 40 uA at typical, taken
from a PTAT reference over rppd so that it follows the threshold over process and
temperature. A valley detector of four PMOS followers, each coupled to one LO filter output
ahead of the gate coupling, sets vblo one Vsg above the deepest output, and its coupling
ratio of 0.86 of the gate amplitude, with a 92 mV PTAT level shift above the replica, makes
vblo = V_th - A_LO sin 45 deg from +6 to +10 dBm within 23.4 to 26.3 % conduction at every
corner. The detectors sit in a loop that drives vblo with a few tens of ohm, and vblo
reaches the gates through 4.5 kohm behind the LO filter's 5 pF output coupling, so the gates
settle within 0.26 us of the LO starting (Design notes, Gate bias settling after the LO
starts).

.. list-table::
   :header-rows: 1
   :widths: 20 22 13 28 17

   * - Quantity
     - Original
     - Source
     - This design
     - Source
   * - Bias source
     - external, adjustable
     - section 4
     - lo_bias: threshold replica and valley detector on the four LO phases
     - cells/lo_bias.spice
   * - Drop below threshold
     - A_LO sin 45 deg
     - Eq. (7)
     - follows the gate amplitude through the detector
     - cells/lo_bias.spice
   * - Conduction
     - about 25 %
     - section 3.3
     - 22.1 to 27.1 % at +8 dBm at the four corners; 20.5 % at slow_hot with +6 dBm
     - CI

The bound of 22 % is missed at slow_hot with the LO at +6 dBm, where the tuned LO filter's
bank takes about 2.2 dB of LO from the gates (Design notes, "Conduction below 22 % at
slow_hot with +6 dBm"). Those rows stay pending with their best figures.

LO level
--------

The LO comes from a 100 ohm differential source at +8 dBm nominal, +6 to +10 dBm. The
level is higher than the original's 3 dBm after its LO filter (212 mV at the gate,
section 3.3), and it is part of the fix for path mismatch (Design review, R4). A larger
swing lowers the switches' on-resistance and so its share of the mismatch between the four
paths. The original instead raised the LO filter's load ratio to about 30 for voltage gain
(section 3.2).

The specification holds the gate-to-channel voltage of every switch at or below 1.32 V
with the LO at +10 dBm. CI reads 0.568 V at worst (slow_cold) on the release. With the
redesigned gate bias the bench reads 0.565 V at worst (slow_cold) and 1.587 V with the LO at
+22 dBm (row gate_stress_detects, 2026-12-24), so the row does detect an overdrive. At
+20 dBm it reads 1.30 V, because vblo no longer falls below about 0.11 V.

Channel-tuned RF and LO filters
-------------------------------

The paper's filters are fixed at one frequency. Here each stage capacitor of both the RF
and the LO filter is a fixed part and a bank of five binary units, bit k on band<k>, and
one code scales every stage of both filters (code 0 for the 1220 MHz mode, up to 2.7 times
the capacitance at code 31 for channel 21). Each stage keeps its 200 ohm.

.. list-table::
   :header-rows: 1
   :widths: 24 38 38

   * - Part
     - RF filter
     - LO filter
   * - Bias of the stage nodes
     - vcm, through 20 kohm
     - vf, one switch Vgs below vdd, through 4 kohm
   * - Bank switch
     - sg13_lv_nmos, 8.75 um a unit, l = 0.13 um, on the first-stage side of each unit
     - sg13_lv_nmos, 16 um a unit, l = 0.13 um, on the first-stage side of each unit
   * - Switch gate
     - band bit through 200 kohm
     - band bit through 200 kohm, with a gate-to-unit capacitor in stage 1
   * - Off unit's inner node
     - vcm through 200 kohm
     - bit line pulled to 0.65 vdd, through 200 kohm
   * - Output
     - DC to the switch sources
     - 5 pF to the gates, 4.5 kohm from vblo

The code of each channel comes from scripts/band_table.py, which runs .ac of the loaded
LO filter at RC x 0.80, 1.00 and 1.23 for all 32 codes and keeps the code with the
smallest worst gate phase error (Design review, R26). The table is committed as
cells/band_table.csv and benches/band_table.spice. The banks cost the 1220 MHz mode about
1.3 dB of gain in the RF filter and 0.7 dB in the LO filter, which the conversion gain row
absorbs.

Filter impedances and the ratio k
---------------------------------

The paper gives every stage the same resistance, R = sqrt(R_S R_L) (section 3.4, Eq. (8)),
sweeps k = R_L / R_S for noise and finds the lowest noise figure of the filter at k near
2.2 (15.8 dB). It settles on about 2 pF for the capacitors. In this design the terminations
are fixed by the amplifier and the output port (600 ohm per input line, 10 kohm in parallel
with 2 pF). The stage resistance instead rises from stage to stage by a ratio k, so that
R_n = R_1 k^(n-1), and k trades the filter's gain against its output noise.
scripts/place_if_poles.py surveys R_1, k and the stage order, then takes the least output
noise that keeps the filter gain at -13.0 dB or better within 300 pF of MIM.

.. list-table::
   :header-rows: 1

   * - Stage
     - Pole
     - R (rppd, 4 um wide)
     - C (cap_cmim)
   * - 1
     - 47.0 MHz
     - 982.8 ohm
     - 3.446 pF
   * - 2
     - 39.6 MHz
     - 1378.0 ohm
     - 2.914 pF
   * - 3
     - 26.3 MHz
     - 1932.2 ohm
     - 3.128 pF
   * - 4
     - 31.2 MHz
     - 2709.0 ohm
     - 1.882 pF

The values are those of cells/if_ppf_values.json. A run of
``python3 scripts/place_if_poles.py --out <scratch file>`` (2026-12-23) reproduced every
stage value and printed the trade below.

.. list-table::
   :header-rows: 1

   * - Output resistance
     - Filter gain
     - Output noise
     - MIM, both filters
   * - 299 ohm
     - -14.52 dB
     - 11.81 nV/rtHz
     - 136.6 pF
   * - 620 ohm (chosen, k = 1.402)
     - -13.00 dB
     - 14.27 nV/rtHz
     - 91.0 pF
   * - 720 ohm
     - -12.85 dB
     - 15.12 nV/rtHz
     - 80.1 pF

Note that the two k are not the same quantity. The paper's k is the load-to-source ratio
with equal stages. Here the load-to-source ratio is 16.7 and k is the step between stages,
so R_4 / R_1 = 2.76. The paper's combined output is made here by tying the last stage's
outputs. A combiner resistor of 800 ohm would cost 0.5 dB of gain and raise the output noise
to 19.44 nV/rtHz (same run).

Staggered poles of the IF filter
--------------------------------

The original widens the designed rejection band to 40 MHz by cascading four stages with
different poles, to absorb the process spread (sections 3.1 and 3.4). This design places
the four poles so that the worst rejection over 32.125 to 40.125 MHz stays the same for
every absolute R between 0.80 and 1.20 of nominal, which needs poles between 25.7 and
48.2 MHz.
The second reference, "A 2 GHz CMOS Double Conversion Downconverter with Robust Image
Rejection Performance against the Process and Temperature Variations" (Song, Chae and Kim),
supplies the aim behind this. Rejection should depend on the relative matching of R and C
and not on their absolute values, and it uses second-order polyphase filters to reduce the
effect of RC spread ("Simulation and Experimental Results").

scripts/place_if_poles.py maximizes the least rejection over the band and the R range from
two starting points. Both settle at 26.3, 31.2, 39.6 and 47.0 MHz. The ideal loaded filter
then holds 82.67 to 82.69 dB over R x 0.80 to 1.20 and 74.8 dB at RC x 1.23 (run of
2026-12-23 above). Geometric spacing moved the band minimum by 5 to 7 dB over the same range
(Design review, R3).

.. list-table::
   :header-rows: 1

   * - Band rejection, four-phase drive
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

These come from ``signoff run signoff/if_ppf.toml`` (2026-12-22, IF filter array layout,
"Sign-off"), against a row of at least 70 dB. rc_high lies beyond the range that the poles
were placed for.

Filter B's rotation
-------------------

The original places one IF filter in each of the I and Q channels (section 3.4). Here
filter A takes ii as its i phase and iq as its q phase, and filter B takes qq as its i
phase and -qi as its q phase (cells/downconverter.spice). For the wanted signal, qq equals
ii and -qi equals iq when the quadrature is ideal, so B's output adds in phase with A's and the tied outputs double it.
The row if_ppf_in_phase reads 6.021 dB for A and B over A alone. Fed in A's port order,
B would add at 90 degrees. The wanted would then fall by 3 dB, and the LO quadrature error
would add instead of cancelling, which leaves about 39 dB at the RC corners (Design review,
R2). With the rotation, the chain at typical with the LO filter's capacitors at 0.8 of
nominal reads 66.9 to 68.8 dB (``make r2``, first cut, 2026-12-22).

This is the connection that the second reference proposes ("Image Rejection in the Proposed
Double Conversion Downconverter"). With the two paths wired so that their quadrature errors
are equal, the image term cancels when the components are relatively matched.

Layout of the IF filters
------------------------

The original balances its wiring with snake-line routing of equal corners and vias, and
uses large resistors and capacitors in the IF filter (section 3.5). Here both IF filters are
drawn as one array, if_ppf, by scripts/draw_if_ppf.py. Filter B is filter A turned by half
a turn about the array centre, so each element of B sits at the point reflection of its twin
in A. A linear gradient then gives the twins equal and opposite errors, which cancel at the
tied outputs. Every schematic device is one drawn device, because split units shift the
staggered poles and fail LVS (Design review, R12). Every phase of a stage has the same link
length, vias and crossings, and the same series wire resistance.

.. list-table::
   :header-rows: 1
   :widths: 22 22 12 28 16

   * - Quantity
     - Original
     - Source
     - This design
     - Source
   * - Matching measure
     - symmetric placement, snake-line routing
     - section 3.5
     - one array, B at A's point reflection, equal links for all phases
     - IF filter array layout
   * - Devices
     - large resistors and capacitors
     - section 3.5
     - 32 rppd and 32 cap_cmim, one drawn device each, 40 dummy caps
     - IF filter array layout
   * - Area
     - 1680 x 935 um, whole chip
     - section 4
     - 1266.1 x 268.0 um, IF filter array alone
     - scripts/draw_if_ppf.py, drawn into a scratch GDS (2026-12-23)
   * - Series wire resistance
     - not given
     -
     - 0.645 to 1.793 ohm, equal across phases, against 0.2 % of R
     - scripts/draw_if_ppf.py, drawn into a scratch GDS (2026-12-23)
   * - DRC and LVS
     - not given
     -
     - zero DRC errors, LVS match of 64 devices and 11 ports
     - ``signoff run signoff/if_ppf.toml`` (2026-12-22)

Every chain row of signoff/downconverter.toml simulates the IF filters from this extracted
array (capacitance only).
