Design notes
============

These are the failures met while the first cut was built, each with its cause and the fix
that is now in the sources.

Levels set with .param did not reach the control block
------------------------------------------------------

The chain deck first computed the LO and tone amplitudes from ``.param`` values inside
``.control``. ngspice does not expose ``.param`` values to the control language, so the
expressions read zero. The levels are now computed with ``let`` in the control block and
passed to the circuit with ``alterparam``, followed by ``reset``. The noise bench first
left out the ``reset`` and its transient ran with no tone and no test current, which the
post script caught as a port impedance of zero.

Frequencies in MHz did not survive the substitution
---------------------------------------------------

A source written as ``sin(0 {atone} $&fw.e6)`` did not parse, because the control
language substitutes ``$&fw`` as a whole word. The tone frequencies are now parameters in
MHz (``fwanted_mhz``) that the source multiplies by 1e6.

Record names built from a vector
--------------------------------

``wrdata chain_$&run.dat`` wrote a file with the literal name. The run number is now
copied into a shell variable (``set index = $&run``) and the file is named
``chain_{$index}.dat``.

String comparison in lo_stress
------------------------------

The first lo_stress picked each switch's source and drain with a string test on the
side (``if $side eq p``), which the ngspice 45 control language did not evaluate as
intended. The bench now compares every gate with both RF nets and both IF nets of its
mixer, with no string test. That covers each switch's source and drain, and two nets
more, so the figure can only read high.

The LO bias divider loaded the replica
--------------------------------------

The first divider that takes the drop from the replica drew 11 uA from the replica
device, which then ran at a current far from its design point, and vcm fell to 0.11 V.
The divider resistors were lengthened (w = 0.5 um, l = 79.5 um and 114.5 um), so that
the replica keeps about 11 uA and vcm sits near 0.275 V at typical.

Conduction below the 22 % row
-----------------------------

With the gate bias dropped by 0.46 of the replica voltage, the switches conducted for
21.5 % of the period at typical. The drop is now 0.41 of the replica voltage, which gives
24.6 to 25.9 % over the four corners (chain, every corner, schematic).

Window leakage of the FFT reader
--------------------------------

Harris's four-term Blackman-Harris coefficients (-92 dB side lobes) leaked about -90 dB
into the three-bin lobe sum of a tone 8 bins away, above the -95 dB that the tone plan
needs. The reader now uses Nuttall's minimum-sidelobe four-term coefficients, which stay
below -97 dB there (tests/test_spectrum.py).

IF amplifier gain with the well on the source
---------------------------------------------

The PMOS input pair first had its n-well on the tail node. The well capacitance of the
704 um devices then loaded the degeneration node, and the amplifier gave 10.3 dB at the
IF against the 12 dB planned. The wells now sit on vdd. The body effect raises V_SG to
about 0.5 V, and the pair still keeps 0.34 V or more of V_SD at every corner (if_op).

IF filter poles at a local optimum
----------------------------------

The planned poles gave 74.6 dB as the band minimum of the ideal filter over R x 0.80 to
1.20. scripts/place_if_poles.py searches from several starting points and settles at
47.0, 39.6, 26.3 and 31.2 MHz, which hold 82.7 dB over the same range. The values in
cells/if_ppf_values.json are written by that script.

Failed DC operating point of the whole chain
--------------------------------------------

At the operating point the LO sources sit at zero, so every switch is off and the IF
amplifier inputs float behind the hold capacitors. Gmin and source stepping then fail,
and ngspice falls back to a transient operating point, which converges. The chain's
transient starts from that point, and the block benches (if_op, bias_loop) confirm vcm,
vbp and the output common mode that it finds. The IF bias on its own needs dynamic gmin
stepping for the same reason at its amplifier's input. The log line "Transient op" is
therefore expected in chain, compression, lo_stress and noise.

Passive filter bench without a supply
-------------------------------------

The if_ppf_block bench drives the passive filter alone and has no ``{vdd}``. signoff
rejects a deck that feeds no supply unless the row gives the reason, so each
if_ppf_block row states that the filter is passive.

Noise bench saved nothing for .noise
------------------------------------

A ``.save`` line in the netlist also applies to the noise analysis, which then has no
vector to keep and stops with "no data saved for Noise analysis". The saves of the
transient are now made with ``save`` in the control block and cleared with
``delete all`` before the noise sweep.

IF filter links of unequal length
---------------------------------

The first layout placed each cap's risers at fixed offsets from the cap's own edge.
Because the stages have different cap and arm sizes, the link from the left cap of one
stage to the left cap of the next was then up to 10 um shorter than the link between the
right caps, and the phases of a stage differed by up to 0.02 ohm. The risers are now
placed at fixed offsets from the centre of the stage, so every link between two stages
has one length.

Notch at the stepped riser
--------------------------

A riser on the nearer link level steps sideways to keep its length equal to the others.
The step first sat 1 um above the cap's top plate, which left a TopMetal1 notch that
broke TM1.b (1.64 um). The step now starts 2 um above the plate.

Extracted IF filter below 70 dB at the high RC corner
-----------------------------------------------------

With the stages 3 um apart and the two link levels 6 um apart, the block bench gave
77.9 dB at typical and 69.1 dB at rc_high on the extracted filter, against 82.7 and
75.6 dB on the schematic. Moving every coupling between signal nodes to ground brought
it back to 75.7 dB at rc_high, so the loss came from coupling, not from the wire load.
The largest couplings (4 to 8 fF) were between the facing plates and the parallel links of
neighbouring stages. In the upper row they join a phase to the inverted phase of the next
stage, and in the lower row to the same phase, so they unbalance the phases. The stages are now 20 um
apart, the link levels 12 um apart with a grounded shield between them, and the
extracted filter gives 79.6 dB at typical and 73.0 dB at rc_high.

Combiner bar too close to the last riser
----------------------------------------

The bar that joins the two link levels of each filter's output first sat 1.3 um from the
top-plate riser of the last stage, which broke TM1.b and TM2.b. The bar and the two
crossing joins were moved towards the centre, the bar by 5 um and the joins by 2 um.

Transient operating point in every chain bench
----------------------------------------------

With the LO sources at zero every switch is off, and the IF nodes of the first cut had no
DC path at all, so the operating point failed and ngspice fell back to a transient one in
chain, compression, lo_stress and noise. Each mixer now ties its IF nodes to vcm through
200 kohm of rhigh. That alone was not enough: gmin stepping still failed, because one
branch current would not settle within the default absolute tolerance of 1 pA. With
``abstol=3e-12`` in the configuration's options the operating point is found by dynamic
gmin stepping at every corner, and the note is gone from the four benches. The 200 kohm
resistors load a port of about 2 kohm, so they cost under 1 % of gain, the same in every
path.

Switch mismatch through the IF node's pole
------------------------------------------

The first cut met the mismatch rows by under 1 dB in a held-out run of 16 samples
(worst 40.9 dB, median 49.6 dB at typical). The split in doc/matching.rst put the
switches alone at 42.5 dB worst and 49.1 dB median, with the IF amplifiers next at
61.3 dB median. The switches reach the image through the pole of the IF node, which
carried the 1 pF hold capacitor and a 704/0.2 um PMOS pair with its Miller capacitance,
and sat near 40 MHz.

Attempt 1 removed the hold capacitor and halved the IF input pair to 352/0.2 um. The pair
then runs at gm/ID 14 instead of 18, which costs 1.5 dB of amplifier gain, but the
higher pole gives back 1.9 dB in the mixer, so the chain gains 1.8 dB at typical and
2.3 dB at slow_hot. Power, headroom and compression barely move. With every block
mismatched, 16 samples of seed 11 with the IF filter from its schematic (run before the filter
was drawn, 2026-12-22) gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - First cut, worst / median
     - Attempt 1, worst / median
     - Attempt 1, nominal gain
   * - typical
     - 40.9 / 49.6 dB (held-out seed)
     - 51.0 / 57.2 dB
     - -9.9 dB
   * - slow_hot
     - not run
     - 50.8 / 56.7 dB
     - -11.3 dB

The aim of 46 dB for the worst of 16 samples is met at both corners, so no second
attempt was made. With the extracted IF filter, ``make mismatch16`` at typical (2026-12-22,
reltol 1e-4 and 20 ps steps) gave 51.4 dB worst and 58.2 dB median; slow_hot was not rerun
with the extracted filter. The IF input device's length is now the largest single term (doc/matching.rst).

LO level as a parameter of the chain
------------------------------------

The chain bench set its LO amplitude inside the control block, so no run could change the
LO level. The amplitude is now a ``.param`` of ``plo_dbm`` (default +8 dBm), so that
``--at plo_dbm=6,10`` reaches it. signoff accepts a parameter only where the deck uses it
in braces, so the deck carries ``.param plo = {plo_dbm}``, as lo_stress does.

Runs cut off by their time-out
------------------------------

A compression run at slow_cold on a fully loaded machine reached its sixth level in the
20 minutes that the bench allowed, and the row read as not measured. The bench needs eight
levels to pass its 1 dB point at about -6 dBm. One chain run of a 16-sample set with the
extracted IF filter also stopped at 20 minutes while other runs shared the cores, although
a chain run takes 9 to 11 minutes when eight run side by side. The extracted filter adds 72
equations to the 671 of the chain, with the same number of time points. Both benches now
allow 30 minutes.

Chain runs slower with the extracted IF filter
----------------------------------------------

With the extracted filter in place, a chain run at typical took 12.5 minutes instead of
about 9, which would have taken CI past its time. The time points and Newton iterations
were the same as with the schematic filter (53,119 against 53,113 in the first
microsecond), but each iteration cost 1.6 times as much, because the extraction's coupling
capacitors fill in the default sparse solver's factors. The chain, compression and
lo_stress decks now select KLU, which ran the same first microsecond in 92 s against
160 s. A whole chain run at typical then took 8.5 minutes, and its figures moved by at most
0.2 dB of rejection (at 80 to 92 dB) and 0.001 dB of gain. The noise bench keeps the
default solver, because KLU breaks ngspice's .noise.

CI past its time with the extracted filter
------------------------------------------

The first whole ``.ci/run`` with the extracted IF filter took 39 minutes in the spec
group alone (2026-12-22, on a clean clone), before the planted faults: 20 chain runs of 10
to 13 minutes each with eight side by side, and a 15-minute compression run. With the
fault's own chain run after it, CI would have taken about 50 minutes against 35. The runs
spend three quarters of their time in device evaluation at 3.5 Newton iterations a time
point, with the step held at 20 ps by the deck. With ``reltol=1e-3`` in the chain and
compression decks the iterations fall to 3.4 a point and no time point is rejected, and a
40 ps step (21 points a LO period) halves the points. A 0.3 us run then took 17 s against
31 s. Against reltol 1e-4 and 20 ps, chain at typical with four mismatch samples
(2026-12-23) read:

.. list-table::
   :header-rows: 1

   * - Run
     - reltol 1e-4, 20 ps (CI, 2026-12-22)
     - reltol 1e-3, 40 ps
   * - typical, worst IF point
     - 80.3 dB, gain -10.07 dB
     - 80.5 dB, gain -10.16 dB
   * - typical sample 1
     - 63.3 dB
     - 63.3 dB
   * - typical sample 3
     - 69.7 dB
     - 72.8 dB
   * - typical sample 4
     - 56.2 dB
     - 56.6 dB
   * - run time
     - 10 to 13 min, eight side by side
     - 5.4 to 6 min, five side by side

Gain falls with the step about as its square (-10.07 dB at 20 ps with reltol 1e-4, and
-10.10 and -10.16 dB at 30 and 40 ps with reltol 1e-3, nominal at typical), so the 40 ps runs read gain about 0.1 dB low. Rejection agrees within 0.4 dB
where it is below 65 dB; above that, both settings scatter by a few dB, which is the
numerical floor of the run and sits far above every row. Conduction moved by 0.2 % and
power by under 0.001 mW. The noise and lo_stress decks keep reltol 1e-4.
The whole ``.ci/run`` on a clean clone then took 26.5 minutes (2026-12-23), of which the
spec group took 20 minutes and the circuit fault's chain run 5 minutes.
Compression at slow_cold read -6.727 dBm against -6.717 dBm, in 7.4 minutes on its own.

With the model bench, its planted fault and the conduction rows added, the whole ``.ci/run``
took 36.7 minutes (2026-12-23, commit e1c3655): 28.5 minutes of spec group and 6.7 minutes
of faults, which run one after the other. The noise bench, which started last because its
row comes late in the locked list, ran 8.7 minutes at the end. The noise deck now runs at
reltol 1e-3 with 40 ps steps (19.775 against 19.749 dB at typical), the model bench's own
chain run keeps a 1 us record for its single tone (-10.216 against -10.213 dB), and the
compression bench leaves out its -30 and -24 dBm steps, where the gain is flat within
0.02 dB. The next whole run took 31.8 minutes (2026-12-23).

Model gain 1.3 dB above the transistors
---------------------------------------

The first model took each RF phase as its open-circuit voltage behind the real part of
its output impedance, and each IF node as fed by the mean and fundamental of the switch
path's conductance. It read -8.44 dB at typical against -9.76 dB from the chain. The RF
filter's output impedance is about 128 - j128 ohm at 1.22 GHz, so the RF phase node
carries about 0.5 pF that shares charge with the IF node at every switching edge, which
a resistive source leaves out. The model now solves the four RF phases (the filter's 4 x 4
Norton form, G + j w C about the LO, with the switches' source capacitance) and the eight IF
nodes together, switched at the LO, for their periodic response. This read -9.18 dB, and
the extracted filter's wire capacitance to vss at each stage node brought it to -9.35 dB.

Control-language variables lost between analyses
------------------------------------------------

The model bench first stepped the switch's gate bias in a ``while`` loop with ``let``
variables. Each ``ac`` made a new plot, so the loop variable was gone after the first step
and ngspice stopped on an invalid expression. The bench now writes one ``alter`` and one
``ac`` line for each gate bias.

Front-end noise taken as uncorrelated
-------------------------------------

The noise bench adds the front end by hand as four uncorrelated ports, although the
source's noise reaches every path together, as the signal does. The model bench now takes
the front end's noise at each IF node as 4 k T Re(Z) of the switched network behind it,
splits off the share that comes from the 100 ohm source, and adds that share once through
the chain's own gain, in both sidebands. At typical (model bench, 2026-12-23) the model
gives 19.45 dB with the source correlated and 19.41 dB with every node uncorrelated, against
19.6 dB from the noise bench. The source's share of each node's noise is small beside the
RF filter, the switches and the IF section, so the uncorrelated estimate reads low by only
0.04 dB, not the 3 dB it could have.

Rejection spread over R, analysis
---------------------------------

The row model_irr_spread scales every rppd together from R x 0.80 to 1.20 about its
typical value while the capacitors stay at the corner, so at the slow corners (cap wcs,
about C x 1.1) it reaches RC x 1.32, and at fast_cold (cap bcs) RC x 0.72. The model bench's
element values at each corner (2026-12-23) split the spread in two:

.. list-table::
   :header-rows: 1

   * - Corner
     - IF filters alone, ideal drive
     - RF and LO filters scaled, IF filters at typical R
     - Whole chain
   * - typical
     - 1.9 dB
     - 15.2 dB
     - 14.0 dB
   * - slow_cold
     - 22.3 dB
     - 13.9 dB
     - 19.8 dB
   * - slow_hot
     - 22.4 dB
     - 13.9 dB
     - 20.3 dB
   * - fast_cold
     - 23.9 dB
     - 21.6 dB
     - 24.7 dB

The IF filters hold 82.7 dB within 1.9 dB over the RC range they were placed for (R x 0.80
to 1.23 at typical C), but fall to 62 dB at RC x 1.32 and 61 dB at RC x 0.72. At those
corners the row therefore needs IF filters placed for RC x 0.72 to 1.32, which means new
poles, a new array and a new extraction. At typical the RF and LO filters set the spread.
With the RF and LO phases scaled by R x 0.80 alone, the LO's quadrature error reaches about
3 degrees and the RF's about 2.8 degrees, and the model's path phases add them as the
double-quadrature product predicts; the paths also differ in gain by 0.2 to 0.3 %, which
leaks at first order (20 log(4/delta) is 62 dB at 0.3 %). The LO gate amplitudes stay equal,
and with the LO filter alone at R x 0.80 (typical) the model reads 75.5 dB, with iq and qi
off in gain by -0.18 % and +0.21 % and the LO phase off by 1.6 degrees. Those two mixers pair
an RF phase with the other LO phase, so the gain error comes from the RF phase node that two
mixers share, whose state at the start of each window follows the LO phase error. Cutting
the switches' own source capacitance on that node by ten times leaves it unchanged, so the
memory sits in the RF filter's output impedance.

Gate bias cell left out of the netlist
--------------------------------------

The first cut of the tracking gate bias kept the four-port ``lo_bias`` for vcm and put the
detector in a second subcircuit of another name, which the downconverter instantiated.
signoff takes a cell's file into a bench only for the cells that the bench instantiates, so
the whole file was left out and ngspice stopped on an unknown subcircuit. The block now
keeps the name ``lo_bias`` and takes the four LO phases as ports.

vcm rose when the divider was removed
-------------------------------------

The fixed divider below the replica drew about 6 uA from vrep. Without it the replica
carried the whole string current, and vcm rose from 0.274 V to 0.357 V at typical. The
divider now stays as a plain string load, and a mirror output returns to vrep the current
that the detector's PMOS replica takes. vcm is 0.275 V at typical, 0.196 V at slow_cold and
0.311 V at fast_cold, against 0.274 V, 0.191 V and 0.313 V before (operating point of the
block alone, 2026-12-23).

Gate bias settling over microseconds
------------------------------------

With 1 uA in the valley detector, vblo at +8 dBm and typical still fell 4 mV every 100 ns
at 1 us, and the i switch's conduction read 25.8 % in the chain's window at 1.0 to 1.1 us
against 21.5 % at 2.1 to 2.2 us. The detector's output resistance, about nVt/I or 35 kohm
at 1 uA, worked into the 20 pF
that sits behind the LO filter's two 20 kohm bias resistors. The detector now runs at
8 uA in 8/0.3 um devices, with the coupling capacitors scaled to match, and vblo moves by
less than 0.5 mV in the last 100 ns of a 1.1 us run at every corner and level.

Detector replica out of headroom
--------------------------------

A PMOS replica at the detectors' density at 8 uA would leave vdet = vrep - Vsg near
0.10 V at slow_cold (from the Vsg of a diode-connected PMOS at slow_cold), too little for
the current sink below it. The replica was widened to a
fraction of that density, which lifts vblo by a fixed step, and the coupling ratio was
set against it. The first setting (40/0.3 um) left fast_cold at 28.04 % for the i switch at
+6 dBm. 32/0.3 um moved the points down by 0.3 to 2.7 %, 0.8 % at that one, and gives the
figures below.

LO gate bias from a valley detector
-----------------------------------

The gate bias now follows the LO amplitude, so that vblo = vcm + Vth - A_LO sin 45 degrees
and each switch conducts for a quarter of the period at any LO level. Each of the four LO
phases drives a 300 fF coupling capacitor into a 46 fF shunt and the gate of a PMOS
detector (8/0.3 um), biased through 200 kohm at vdet, one PMOS Vsg below the threshold
replica. The four detectors share their source, which is vblo, and an 8 uA pull-up. vblo
therefore sits one Vsg above the deepest of the four coupled gates, which is vrep minus a
fixed share of A_LO. The network is the same on every phase, so the LO filter's quadrature
balance is kept, and it adds no feedback loop: the detector sees only the LO's AC
amplitude, and the reference is a resistor-fed mirror, so no start-up check applies. The
only path from vblo back to the detector is the switches' gate capacitance, which moves
A_LO slightly with vblo. The cell adds 25 uA at typical. The gate bias was later redesigned
with two feedback loops and a self-biased reference, each with its own row (Gate bias
settling after the LO starts, and Gate bias tracking over the corners).

The sizes are in cells/lo_bias.spice. The downconverter's instance is
``Xlo_bias vdd vss vcm vblo lo_i_p lo_q_p lo_i_n lo_q_n lo_bias``. The bias_loop and noise
benches use the block for vcm alone and tie its four LO inputs to ground; with that line,
bias_loop gave 79.2 degrees at typical and 78.7 degrees at slow_cold (2026-12-23). The model
bench now reads vcm and vblo from a 1.1 us run of lo_ppf, lo_bias and the four mixers' gates
with the LO at +8 dBm, because with no LO the block's vblo sits near 0.6 V.

The bench ``benches/lo_conduction.sp`` drives the LO alone with the RF ports idle and
measures an i switch (mixer ii) and a q switch (mixer iq) as the chain does, in the last
100 ns of a 1.1 us run. A shorter run reads the bias before it settles, because the
operating point has no LO. It prints conduction_i_pct, conduction_q_pct and their lower
value as conduction_pct. On the present cells it reads 24.86 % at typical and +8 dBm
(2026-12-23), against the chain's 24.7 %.

Every figure below comes from ``signoff sim signoff/downconverter.toml BENCH --corner
CORNER --samples 0 -j 1`` (with ``--at plo_dbm=6`` and ``10`` for the LO levels), run on
2026-12-23 from a copy of the project with the new cell and the instance line above, and
with the LO filter's earlier stage poles at 1.24 and 1.13 GHz; the rows at the new poles
come from CI. The detector's load on each phase
belongs in the LO filter's gate load when its poles are placed.

.. list-table:: Conduction, i and q switch, lo_conduction
   :header-rows: 1

   * - Corner
     - +6 dBm
     - +8 dBm
     - +10 dBm
   * - typical
     - 24.2 %, 24.5 %
     - 24.5 %, 25.0 %
     - 25.4 %, 24.3 %
   * - slow_cold
     - 24.7 %, 24.7 %
     - 24.9 %, 24.6 %
     - 24.8 %, 24.4 %
   * - fast_cold
     - 27.3 %, 27.2 %
     - 26.9 %, 26.5 %
     - 26.5 %, 26.3 %

Before, the chain at typical gave 14.0 % at +6 dBm and 30.7 % at +10 dBm (see Crossings, LO
level).

.. list-table:: Chain and gate stress
   :header-rows: 1

   * - Figure
     - Fixed fraction
     - Valley detector
   * - Rejection, worst IF point, typical
     - 80.5 dB
     - 80.7 dB
   * - Conversion gain, worst IF point, typical
     - -10.16 dB
     - -10.20 dB
   * - Supply power, typical
     - 7.93 mW
     - 7.96 mW
   * - Conduction in the chain, typical
     - 24.7 %
     - 24.7 %
   * - Gate-to-channel voltage, +10 dBm, typical
     - not rerun
     - 0.667 V
   * - Gate-to-channel voltage, +10 dBm, slow_cold
     - not rerun
     - 0.761 V

The chain ran at typical only, and the fixed-fraction column is CI's typical chain run.
The gate stress stays far inside the 1.32 V limit. The detector loads each LO phase with
about 60 fF, and the gate amplitude at +8 dBm falls from 0.417 V to 0.402 V (lo_conduction
at typical on both cells), while the chain's gain falls by 0.04 dB. The detector gates swing
to about 0.2 V below ground at +10 dBm, which no junction sees. Not run: the mismatch rows, slow_hot, the compression and noise benches, and the
conduction at slow_hot. fast_cold sits 2 to 3 % above typical at every level, so the
margin to the 28 % bound is 0.7 % at +6 dBm. The i and q readings differ by up to 1.3 %
at +10 dBm.

RF and LO filter poles for the rejection spread
-----------------------------------------------

Both quadrature filters keep their two 200 ohm stages, their AC coupling and their bias
resistors. Only the stage capacitors moved, so that the four notches are spread over
R x 0.80 to 1.20. The RF filter takes the two outer notches and the LO filter the two inner
ones.

.. list-table::
   :header-rows: 1

   * - Stage
     - First cut
     - Now
     - Notch on the carrier at
   * - RF stage 1
     - 1.25 GHz (20.55 um side)
     - 1.42 GHz (19.32 um side)
     - R x 1.20
   * - RF stage 2
     - 1.15 GHz (21.43 um side)
     - 0.947 GHz (23.68 um side)
     - R x 0.80
   * - LO stage 1
     - 1.24 GHz (20.63 um side)
     - 1.34 GHz (19.9 um side)
     - R x 1.13 with the gate load
   * - LO stage 2
     - 1.13 GHz (21.61 um side)
     - 1.00 GHz (23.04 um side)
     - R x 0.84 with the gate load

The LO poles were chosen in the chain model, with the 16 gates as load, for an equal LO
phase error over the range. A transient of the whole chain with the LO alone (+8 dBm,
typical, LO stage resistors scaled, 2026-12-23) reads the phase error at the gates as
+0.53, -0.60 and +0.59 degrees at R x 0.80, 1.00 and 1.20, against +1.42 and -0.06 degrees
at R x 0.80 and 1.00 for the first cut. The four gate amplitudes stay equal within 0.01 %
in both.

The first-order LO term
~~~~~~~~~~~~~~~~~~~~~~~

The LO phase error reaches the image at first order through the RF filter's output
admittance. Each RF phase node is shared by two mixers whose windows follow each other, and
the node's state at the start of a window depends on how long ago the other window closed.
That time follows the LO phase error. The RF filter's first stage is driven from two nodes
only, behind the 50 ohm source, so its I and Q outputs do not see the same admittance
(in the first cut's model, 4.73 + j5.27 mS against 5.43 + j4.90 mS at 1220 MHz, and
unequal coupling to the opposite phase). The RF-I and RF-Q mixers then respond differently to the same LO phase error, and
the double-quadrature sum no longer cancels it. The LO amplitude is not the cause, because
the four gate amplitudes stay equal, and neither is the RF filter's own quadrature error
under load, which a transient of the first cut with one tone at 1220 MHz and the LO running
reads as -63.5 dB (against -68.0 dB in .ac with the switches off).

The chain model shows the mechanism. With the LO filter alone at R x 0.70 it reads 68.0 dB.
With a stiff RF source, or with the RF filter's 4 x 4 output admittance replaced by its
rotation-symmetric part, it reads 90.6 to 91.2 dB and no longer moves with the LO error.
The transistors agree. All runs below are ``signoff sim signoff/downconverter.toml chain
--corner typical --samples 0 -j 1`` in a copy of the project with the changed cells, without
mismatch, with the chain deck at reltol 1e-3 and 40 ps steps, on 2026-12-23:

.. list-table::
   :header-rows: 1

   * - Copy of the first cut
     - irr_min_db
     - gain_min_db
   * - as it is
     - 80.5 dB
     - -10.16 dB
   * - LO stage resistors x 0.80 (phase error 1.42 degrees)
     - 80.9 dB
     - -10.22 dB
   * - LO stage capacitors x 0.80, as the LO capacitor skew run
     - 80.2 dB
     - -10.12 dB
   * - LO stage resistors x 0.70 (phase error 3.6 degrees in the model)
     - 70.4 dB
     - -10.28 dB
   * - LO stage resistors x 0.70, RF stages 400 ohm then 100 ohm at the same poles
     - 84.0 dB
     - -15.74 dB

The LO capacitor skew run read 66.9 dB on the first cut, which still had the 1 pF hold
capacitor, at reltol 1e-4 and 20 ps. On today's mixer the same skew reads 80.2 dB, at the
numerical floor of the 40 ps deck, so the term is weaker now but has not gone. At
R x 0.70 it is plain, and an RF filter with a high-impedance first stage and a
low-impedance second stage, whose output admittance is closer to rotation-symmetric,
removes it. That filter costs 5.5 dB of gain, so it is not used.

Attempt 1
~~~~~~~~~

The poles above, with the stage resistors and impedances of the first cut. Chain runs as
above, without mismatch, 2026-12-23. The R x 0.80 and 1.20 points scale every rppd length
of every block in the copy, with the contact heads (35 ohm um over w at each end) held, so
that each value scales exactly. They run with ``--schematic``, because the extracted IF
filter's lengths come from its layout, and are compared with a schematic run at R x 1.00.

.. list-table::
   :header-rows: 1

   * - Run
     - First cut, irr_min_db
     - Attempt 1, irr_min_db
     - Attempt 1, gain_min_db
     - Attempt 1, conduction
   * - typical
     - 80.5 dB
     - 76.3 dB
     - -10.60 dB
     - 23.6 %
   * - fast_cold
     - 77.9 dB
     - 81.6 dB
     - -9.49 dB
     - 24.1 %
   * - slow_hot
     - 72.9 dB
     - 75.6 dB
     - -11.94 dB
     - 23.7 %
   * - slow_cold
     - not run
     - 75.4 dB
     - -9.96 dB
     - 25.3 %
   * - typical, schematic, R x 0.80
     - 73.7 dB
     - 80.6 dB
     - -10.60 dB
     - 22.9 %
   * - typical, schematic, R x 1.00
     - 85.0 dB
     - 77.9 dB
     - -10.37 dB
     - 23.6 %
   * - typical, schematic, R x 1.20
     - 70.8 dB
     - 72.9 dB
     - -10.15 dB
     - 24.2 %

Over the three R points the band minimum moves by 14.2 dB in the first cut and by 7.7 dB in
attempt 1. The model bench (``signoff sim signoff/downconverter.toml model --corner
typical --samples 0 -j 1``, 2026-12-23) reads irr_spread_db 8.27 dB (76.9 to 85.1 dB)
against 14.02 dB for the first cut, and gain_error_db 0.41 dB. Power at typical stays
7.93 mW. With the LO at +10 dBm, ``signoff sim signoff/downconverter.toml lo_stress --corner
typical,slow_cold,slow_hot,fast_cold --samples 0 -j 1`` (2026-12-23) reads vgc_max_v 0.59,
0.67, 0.59 and 0.57 V. Every transistor row of the chain and lo_stress is met at the four
corners. The mismatch rows were not rerun.

Attempt 1 misses the 3 dB of model_irr_spread
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Cause: a search of the two LO poles in the model (200 ohm stages, gates as load) finds no
pair that holds the LO phase error below 0.6 degrees over the 1.5 to 1 range of R, and
through the RF filter's output admittance 0.6 degrees still leaks at about -77 dB. The band minimum therefore swings between 77 dB, where the LO error
peaks, and the IF filters' own 82 to 85 dB, where it crosses zero. The typical rejection
also fell from 80.5 to 76.3 dB, because the equal-ripple LO leaves 0.6 degrees at R x 1.00.
Fix, not yet made: lower the coefficient rather than the LO error. In the model, RF stages
of 300 then 200 ohm cut the spread to 7.5 dB for 0.75 dB of gain, and 400 then 150 ohm to
about 4.9 dB (on a 5 % grid of R) for 3.3 dB, so element values alone lower the coefficient
only with a costly impedance step. An RF filter whose output admittance is
rotation-symmetric would remove the term, but that needs a change of topology, not of
values.
At R x 1.20 the chain reads lower than the model (72.9 against 77.4 dB). The same
schematic run at R x 1.20 reads 72.7 dB with only the three filters scaled, 75.0 dB with
only the RF and LO filters and 77.8 dB with only the IF filters (2026-12-23), so both parts
add there, and the IF filters lose more in the chain than in the model's ideal drive.
Attempts 2 and 3 for the rejection spread
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Both were evaluated in the model only, with attempt 1's poles and the present cells, and
neither was adopted. Attempt 2 raises the RF stages to 300 then 200 ohm at the same poles:
the spread at typical falls to 7.5 dB for 0.75 dB of gain. Attempt 3 takes 400 then
150 ohm: about 4.9 dB for 3.3 dB of gain, which would leave slow_hot near -15.2 dB against
the -16 dB row and still miss 3 dB. Neither reaches the row at the other corners either,
because there the capacitors sit at wcs or bcs and the R sweep carries the IF filters to
RC x 1.32 or 0.72, outside the range they were placed for (see Rejection spread over R,
analysis): with the present cells and the LO detector in place the model bench reads
8.5 dB at typical and 22.6 dB at fast_cold (2026-12-23). Closing the row needs both a
rotation-symmetric RF filter output and IF filters placed for RC x 0.72 to 1.32, which
means new poles, a new array and a new extraction. The row stays pending with attempt 1's
design and its figures.

RF filter banks loaded the RF path
----------------------------------

The first RF bank tied each switch gate straight to its band line. Through the gate
capacitance the off switches loaded the stage nodes, and the 1220 MHz mode lost 2.7 dB of
gain. Each switch gate now takes its band line through 200 kohm (rhigh), so that the gate
follows the node, and each unit's inner node sits on vcm through 200 kohm. The RF bank then
costs 1.26 dB of gain at 1220 MHz, which the conversion gain row absorbs (-13.73 dB at
slow_hot, schematic run of 2026-12-23).

Code-0 poles moved by the off banks
-----------------------------------

An off unit still holds its capacitor in series with the switch's junction and overlap
capacitance, so code 0 moved both filters' poles down. The residual of every off unit is
now counted in the fixed stage capacitor C_0, which is drawn that much smaller, and the
code table (scripts/band_table.py) is swept with the banks in place.

model_gain_agreement broke with the banks
-----------------------------------------

With the banks in the cells and not in the model, the model read 1.73 dB above the chain.
The model bench now reads each bank at the table's code for the 1220 MHz mode (series
capacitance and resistance of the units, and the shunt part of the off units, from .ac runs
of the cells), and the row reads 0.51 dB (model bench, typical, 2026-12-23).

LO bank gates shared by a bit line
----------------------------------

The first LO bank drove the gates of every unit of a bit from one line. The LO swing then
reached the gates of the off units through the line, and the gate-to-channel voltage of a
bank device read 1.46 V at ff, 1.32 V, 105 C with +10 dBm. Each unit now has its own gate
resistor (XRg) and a gate capacitor to its node (XCg), so that an off gate follows its
node; bank_gate_stress_ff_hot reads 1.17 V (bank_stress, 2026-12-23).

Off units' inner nodes settled slowly
-------------------------------------

An off unit's inner node had no DC path but the switch's leakage, so it took microseconds
to settle and the junction of the switch went forward at the LO's negative crest. A PMOS
(XMline) now pulls each bit line to vhi, 0.65 of vdd, when the bit is off, and the unit's
node resistor (XRn) takes the inner node there; bank_junction_slow_cold reads 36 mV and
bank_junction_ff_hot 155 mV, both reverse (bank_stress, 2026-12-23).

LO filter DC and vblo drift
---------------------------

With the gates AC coupled, the LO filter's own DC level settled slowly through its bias
network, and vblo drifted within the read window. The filter's DC is now set through
4 kohm from a stiffer replica, and the gates take vblo through 36 kohm behind 5 pF
coupling capacitors (about 190 ns); lo_conduction prints gate_drift_mv beside
vblo_drift_mv. That network still took microseconds, and it was replaced (Gate bias
settling after the LO starts, below).

Conduction counted in steps of 1/21
-----------------------------------

The conduction figure first counted the time steps whose overdrive was positive. With the
step exactly a 21st of the LO period, every period is sampled at the same 21 phases, so the
count moves in steps of 1/21 (4.8 %): fast_cold at channel 69 read 23.1 % where a
fine-step run reads 27.4 %. The chain and lo_conduction now take each step's share above
threshold from the line between its end points, which reads 27.3 % on the same run
(tests/test_lo_conduction.py holds gates of known conduction).

Long-channel mixer variant shared its sources
---------------------------------------------

The model bench's variant with long switches first reused the gate and RF sources of the
main mixer, so the two mixers loaded each other and the long-channel conductance read
wrong. The variant now has its own sources.

ngspice quirks met in the tuned benches
---------------------------------------

``ac lin 2`` between two equal frequencies returns a single point, so the bank bench runs
each frequency on its own. A control-language vector named ``c`` reads as the speed of
light, so the benches name capacitances in full. A relative ``SPICE_USERINIT_DIR`` stops
ngspice from loading the kit's OSDI models once the run changes folder, so the scripts
pass an absolute path.

Split bank units ruled out
--------------------------

The arrangement with split units and the switch from their midpoint to vss was sized
first for the LO filter. At the 1220 MHz code its off switches hang about 5.1 pF on each
first-stage node, which pulls the poles below what code 0 must reach. The LO filter
therefore takes the other arrangement: biased near vcm, gates AC coupled.

Conduction below 22 % at slow_hot with +6 dBm
---------------------------------------------

With the LO bank in place, the switch gates get about 2.2 dB less LO (1.5 dB across the
bank's junction and off-unit capacitance, 0.6 dB across the coupling capacitors), and the
gate bias, which follows the LO's amplitude, spreads further apart between slow_hot (low)
and fast_cold (high). At slow_hot with +6 dBm conduction falls below the 22 % bound.
Three attempts were run on the bank at that corner (lo_conduction, the step count then in
use): the bank as designed 20.95 %, switches of half the size 21.7 %, and no bank at all
22.35 %, against 22.55 % for the release without banks. Removing the bank does not reach
the bound with margin, so the fix lies in the gate bias (a smaller drop, with a tighter
tracking of A_LO so that fast_cold at +10 dBm stays below 28 %), which is a redesign of
lo_bias. The CI run of 2026-12-23 with the interpolated reading gave 20.54 % (i) and
20.73 % (q) at 1220 MHz and 21.46 % and 21.64 % at channel 69. The redesigned gate bias
(Gate bias tracking over the corners, below) holds every one of these rows at 24.0 to
25.8 %, so they are no longer pending and their attempt records are removed.

CI past its time with the banks
-------------------------------

The banks add 80 transistors and 160 resistors to the chain. The kit's resistors are
r3_cmc models loaded through OSDI, each with its own internal and thermal nodes, and in a
short profiling run of the typical chain they took about 40 % of the load time (the
circuit has 2197 equations, 932 with ideal resistors in their place). A 1220 MHz chain run
took about 1.8 times as long as before, and CI ran 2977 s on 8 cores against 35 minutes.
The 20 chain runs at the 1220 MHz mode are 16 mismatch samples and four corners, which
eight cores take in three waves, so the wall time follows the length of one chain run.
The chain now takes 16 steps a LO period in place of 21, which shortens every run by a
quarter. With 16 steps the i and q gates, a quarter period apart, also fall on the same
sampling phases. The check ran the chain at slow_hot with CI's first two mismatch samples
at both step counts (``signoff sim signoff/downconverter.toml chain --corner slow_hot
--samples 2 --at lo_steps=16``, and 21, 2026-12-23):

.. list-table::
   :header-rows: 1

   * - slow_hot, 1220 MHz mode
     - 16 steps
     - 21 steps
   * - Rejection, worst IF point, no mismatch
     - 72.65 dB
     - 73.52 dB
   * - Rejection, worst IF point, sample 1
     - 48.19 dB
     - 48.51 dB
   * - Rejection, worst IF point, sample 2
     - 50.31 dB
     - 50.74 dB
   * - Gain, worst IF point, no mismatch
     - -13.85 dB
     - -13.73 dB

The coarser step reads rejection near 50 dB 0.3 to 0.4 dB lower and gain 0.12 dB lower,
both on the side of the limits. Rejection near 75 dB moves by a few dB with the step at
every step count, because there the image lies 90 dB or more below the wanted tone.

At the UHF channels the same points a LO period make a longer step. Channel 21 at
slow_hot, checked against a finer run (same command with ``--at fch_mhz=474``):

.. list-table::
   :header-rows: 1

   * - slow_hot, channel 21
     - 16 steps
     - 21 steps
     - 42 steps
   * - Rejection at 32.125, 36.125 and 40.125 MHz
     - 78.1, 74.6, 75.8 dB
     - 81.3, 76.9, 74.7 dB
     - 80.4, 77.9, 72.7 dB
   * - Gain, worst IF point
     - -13.26 dB
     - -13.17 dB
     - -13.11 dB

The gain at 16 steps reads 0.16 dB below the 42-step run, and the rejection stays within
3 dB of it at the 73 to 80 dB level, against the 48 dB of the UHF rows.

lo_stress also ran at the deck default of reltol 1e-4, which at +20 dBm took 606 s. At
reltol 1e-3, as the other LO benches run, the worst gate-to-channel voltage at +10 dBm
moves by under 2 mV and the +20 dBm figure reads 1.443 V against 1.449 V, in less than half
the time. The planted fault on the IF filter rotation aimed at model_gain_agreement, which
ran the model bench at four corners two at a time beside the other faults (440 s). It now
aims at model_gain_agreement_typical, a copy of that row at typical alone, and the faults
take 253 s. The next whole run, on a clean clone of commit c4aea28, took 2341 s, still over
the 35 minutes: the spec group took 2010 s, most of it the three waves of chain runs.

A 1.5 us window and a tone reader that solves for the listed tones
------------------------------------------------------------------

The reader summed the power of three bins either side of each tone, which needs the tones
8 bins apart, so the chain's window was 2 us (0.5 MHz bins). A 1.5 us window puts the three
IF points 6 bins apart, and the second half of it, which shows whether the chain still
settles in the window, puts them 3 bins apart. The reader now takes the windowed transform
at each listed frequency and solves the small system of the tones' responses to one another
through the window, at positive and negative frequency. Listed tones then read apart
whatever their bins, and anything else in the record leaks at the window's sidelobes
(-98 dB for the four-term window). tests/test_spectrum.py reads a -75 dB tone 3 bins from a
full-scale one within 0.01 dB, and a tone read alone there misses by more than 3 dB.

The chain now runs 1.75 us, with the window from 0.25 us, and also prints the worst
rejection over the window's second half (irr_min_late_db) and its change from the whole
window (irr_late_change_db). On the present cells at typical (``signoff sim
signoff/downconverter.toml chain --corner typical --samples 0``, 2026-12-24, two runs side by
side) the 1.5 us window read 76.67 dB and -12.23 dB against 76.92 dB and -12.24 dB from the
2 us window, and took 331 s against 420 s. Its second half read 73.50 dB, because the
gate bias of those cells was still settling in the window.

Gate bias settling after the LO starts
--------------------------------------

The operating point has no LO, so vblo starts near 0.6 V and must fall by 0.1 to 0.28 V once
the LO runs, while the chain's FFT window opens 0.25 us after the LO starts. On the release
the gates still moved at 2 us: at typical with +8 dBm the i switch read 34.9 % at 0.1 us,
24.8 % at 0.9 us and 23.5 % at 2.1 us. Four mechanisms held them back.

1. The gate coupling (36 kohm into 5 pF) and the filter's DC node (4 kohm bias resistors and
   the 1.2 kohm vf replica into the 40 pF of input and gate coupling) form one network. The
   charge that each coupling capacitor gains at the gate side must leave the filter side,
   so the slowest mode has a time constant near R_f (C_in + C_o) + R_o C_o, 270 to 330 ns,
   with R_f the filter's DC resistance and R_o the gate resistance.
2. The detector sensed the gates through 300 fF, biased through 200 kohm (75 ns), so the
   gates' DC step reached the detector and pushed vblo further the same way.
3. With smaller gate resistors, vblo itself became the slow node. The 8 uA valley detector
   had to sink the gates' charge, and its Vsg rises logarithmically with that current.
4. vcm, 14 kohm from the string, carried the detector's charge: it flowed through the
   detector bias resistors into vdet, through the PMOS replica into vrep and the threshold
   replica, and into vcm. vcm then crept by about 3 mV over 1 to 2 us, and the RF and IF
   nodes with it.

Runs with ideal drivers on vblo, vf, vdet and vcm showed what the network alone allows:
with 1 kohm to vf and 4.5 kohm at the gates, the gates settled within 1 mV in 210 ns at
slow_hot, channel 21, +10 dBm, the largest step, and in 156 ns at typical. With 5 kohm at
the gates, 200 ohm on vf and 150 ohm on vblo took that to 279 ns, and 400 and 300 ohm to
327 ns. The drivers were sized from that (LO-alone runs of 1.2 us, 2026-12-24).

What was changed:

.. list-table::
   :header-rows: 1

   * - Part
     - Release
     - Now
     - Why
   * - Gate resistors XRo
     - 36 kohm
     - 4.5 kohm
     - R_o C_o of 24 ns
   * - Filter bias resistors XRb
     - 4 kohm
     - 0.8 kohm, from vf driven by lo_bias
     - R_f (C_in + C_o) of 16 ns
   * - vf
     - a replica with 1.2 kohm output
     - the same replica copied by a flipped follower, 60 to 130 ohm up to 5 MHz
     - the filter's charge comes from vf
   * - vblo
     - valley detector with an 8 uA pull-up, about 5 kohm
     - the detectors folded into a loop whose sink takes the gates' charge, 9 to 44 ohm at
       1 MHz
     - the gates' charge goes into vblo
   * - Detector input
     - the gates, 200 kohm bias
     - the LO filter outputs ahead of the gate coupling, 27 kohm bias (10 ns)
     - no DC step and no path back to vblo
   * - vcm
     - 14 kohm
     - the same string at four times its current, 3.5 kohm, with the replicas on their
       own branch
     - no charge from the detector reaches vcm
   * - RF filter bias resistors
     - 20 kohm
     - 6.6 kohm
     - the RF and IF nodes return to vcm in about 0.2 us

lo_ppf gained five ports (vf and the four filter outputs s2_0 to s2_3), and lo_bias now
reads ``Xlo_bias vdd vss vcm vblo vf lo_pre_i_p lo_pre_q_p lo_pre_i_n lo_pre_q_n lo_bias``.
The benches that use lo_bias for vcm alone (bias_loop, if_op, noise) leave vf open.

Both drivers are feedback loops, so benches/gate_loops.sp breaks each at its driving gate,
as bias_loop does, with the LO filter, the gates and the 16 switches as the load, and the
rows vblo_loop_stability and vf_loop_stability hold 60 degrees. The vblo loop's phase stays
near -118 degrees from 3 to 100 MHz, because the gate network behind vblo adds a distributed
lag, so its 0.27 pF compensation capacitor carries a 22 kohm zero. The reference of lo_bias is
self-biased, so benches/bias_start.sp powers the cell up from a 2 us supply ramp and the row
gate_bias_startup compares it with a cell at a steady supply.

.. list-table:: gate_loops and bias_start, ``signoff sim signoff/downconverter.toml gate_loops bias_start --corner typical,slow_cold,slow_hot,fast_cold --samples 0``, 2026-12-24
   :header-rows: 1

   * - Corner
     - vblo margin
     - vblo crossing
     - vblo at 1 and 5 MHz
     - vf margin
     - vf at 5 MHz
     - Start-up error
   * - typical
     - 96.9 deg
     - 294 MHz
     - 19 and 90 ohm
     - 97.4 deg
     - 88 ohm
     - under 1 uV
   * - slow_cold
     - 82.2 deg
     - 326 MHz
     - 22 and 112 ohm
     - 93.7 deg
     - 91 ohm
     - under 1 uV
   * - slow_hot
     - 122.9 deg
     - 91 MHz
     - 44 and 187 ohm
     - 95.9 deg
     - 134 ohm
     - under 1 uV
   * - fast_cold
     - 74.7 deg
     - 514 MHz
     - 9 and 46 ohm
     - 97.7 deg
     - 63 ohm
     - under 1 uV

The loops are linearized at the operating point, which has no LO. There vblo sits near
0.6 V and its pull-up carries the least current, so the margins and impedances are those of
the weakest case.

Settling, read by the gate_settling bench from 1.5 us LO-alone runs (``make settling``, 2026-12-25): the
time after the LO starts at which each quantity's mean over a whole LO period stays within
its tolerance of the mean over the last 100 ns, 1 mV for the gates (i and q), vblo and vcm,
0.2 % for the i and q switches' conduction.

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

At the UHF channels the same bench (``signoff sim signoff/downconverter.toml gate_settling
--corner slow_hot,fast_cold --samples 0 --at fch_mhz=474,858 --at plo_dbm=6,10``,
2026-12-25) puts the gates within 1 mV at 249 ns at slow_hot, channel 21, +10 dBm, 251 ns
at slow_hot, channel 69, +10 dBm, 217 and 219 ns at slow_hot with +6 dBm, and 139 to 161 ns
at fast_cold, channels 21 and 69.

lo_conduction now runs 0.5 us and reads the last 100 ns, against 1.1 us before, and prints
the drift of an i and a q gate and of vblo between the last two 100 ns. On every row's point
(``signoff sim signoff/downconverter.toml lo_conduction --corner
typical,slow_cold,slow_hot,fast_cold --samples 0``, 2026-12-24) the gates drift by
0.17 mV or less and vblo by 0.09 mV or less.

Costs, against the release:

.. list-table::
   :header-rows: 1

   * - Item
     - Release
     - Now
     - Run
   * - Gate crest, fast_cold, 1220 MHz, +10 dBm
     - 0.3810 V
     - 0.3695 V (-0.27 dB)
     - LO alone, 2026-12-24
   * - Gate crest, slow_hot, 1220 MHz, +6 dBm
     - 0.2374 V
     - 0.2310 V (-0.24 dB)
     - LO alone, 2026-12-24
   * - Gate crest, slow_hot, channel 21, +10 dBm
     - 0.4350 V
     - 0.4218 V (-0.27 dB)
     - LO alone, 2026-12-24
   * - Supply power, typical, chain
     - 8.06 mW (CI)
     - 8.40 mW
     - chain, typical, 2026-12-24
   * - Conversion gain, worst IF point, typical
     - -12.24 dB
     - -12.28 dB
     - chain, typical, 2026-12-24
   * - Rejection, worst IF point, typical, no mismatch
     - 76.9 dB
     - 76.4 dB
     - chain, typical, 2026-12-24
   * - Noise figure, typical
     - 21.53 dB with the window opening 0.35 us after the LO, 22.13 dB settled
     - 21.84 dB, the same with either window
     - noise, typical, 2026-12-24

The noise bench reads the chain's gain and the IF port impedance from a transient whose
window opens 0.35 us after the LO starts. On the release the bias was still settling there,
and the bench read 21.53 dB; with the window moved to 2 us (a copy of the bench, 2026-12-24)
the release reads 22.13 dB, above the 22 dB stretch, and the redesign 21.84 dB with either
window.

Of the 2.4 to 3 % of gate amplitude, the 0.8 kohm filter bias takes about 2.4 % and the
4.5 kohm gate resistors 0.4 % at 1220 MHz and 1.2 % at channel 21 (.ac of the release's LO
filter with its gates, each resistor stepped alone, 2026-12-24). The extra 0.33 mW is mostly
the vf follower (about 130 uA), the replicas' 50 uA, the vblo loop and the vcm string at four
times its current. The 6.6 kohm RF bias resistors load the
100 ohm source with 13.2 kohm differential, against 40 kohm before, which costs about
0.03 dB of gain and adds about 0.02 dB of noise figure by arithmetic; the noise bench's
.noise covers the IF section alone. The gate and filter resistors are in the LO path, where their noise
modulates every switch alike and reaches the IF only as the RF signal times that
modulation.

Gate bias tracking over the corners
-----------------------------------

Settled, the release read 18.4 % at slow_hot with +6 dBm and about 27 % at fast_cold, so
vblo sat about 30 mV too low hot and 15 mV too high fast. The conduction bound needs
vblo = vcm + Vth - A_LO sin 45 degrees within about 9 mV at the 0.23 V gate crest of
+6 dBm, and the error was in the replica, not in the LO level.

The threshold replica ran at 0.46 uA/um from the vcm string, whose current follows
(vdd - vrep)/R. A DC sweep of a switch-sized diode with its source at vcm (2026-12-24) put
its Vgs at the switch's model threshold at 40.7 uA at typical, 27.6 uA at slow_cold,
46.7 uA at slow_hot and 29.7 uA at fast_cold. At the string's current it read 50 mV below
the threshold at typical, 40 mV at slow_cold, 75 mV at slow_hot and 25 mV at fast_cold,
a 50 mV spread. The current at the threshold divided by T over the rppd sheet is constant
within 7 % (17 % lower at ff), while vdd over R is off by 38 mV between slow_hot and
fast_cold and the string's own current by 45 mV. The replica therefore now takes its
current from a PTAT reference over rppd (a weak-inversion pair at 8 to 1 over 36 kohm) at
40 uA at typical, and reads within -4 to +9 mV of the threshold at the four corners.

The detector's valley Vsg against a DC PMOS replica was measured at each corner at +6 and
+10 dBm. With the replica at 1.6 uA/um the difference was nearly flat over temperature and
process (-42.8 to -50.0 mV at +6 dBm) but about 50 mV too low. With the replica at a
quarter of that density it rose by 51 mV at slow_cold and 85 mV at slow_hot, so
slow_cold fell to 17.6 % (attempt recorded below). A PTAT shift cannot make up a flat
offset, so the replica stays dense (2.5 uA/um). The detectors now carry a fixed multiple of
the reference current at every corner (Valley detectors starved at slow_cold under
mismatch), and their offset against the replica then falls with temperature. A level shift
of 92 mV at typical, all rppd under the PTAT current, sits between the threshold replica and
the PMOS replica and takes that fall up. It does not move with the RC corner, where a shift
in rhigh would follow the ratio of rhigh to rppd, 15 to 26 mV between the RC corners. The
coupling divider sets the slope against A_LO: 0.86 of the gate amplitude reaches the
detector, because the detector's own valley Vsg rises with the amplitude it sees.

.. list-table:: Conduction, i and q switch, lo_conduction (0.4 to 0.5 us), ``signoff sim signoff/downconverter.toml lo_conduction --corner typical,slow_cold,slow_hot,fast_cold --samples 0``, 2026-12-24
   :header-rows: 1

   * - Corner
     - 1220 MHz, +6 dBm
     - 1220 MHz, +10 dBm
     - Channel 21, +6 dBm
     - Channel 21, +10 dBm
     - Channel 69, +6 dBm
     - Channel 69, +10 dBm
   * - typical
     - 24.17, 24.42 %
     - 24.01, 24.28 %
     - 24.55, 24.56 %
     - 24.22, 24.23 %
     - 24.31, 24.42 %
     - 24.05, 24.17 %
   * - slow_cold
     - 26.00, 26.26 %
     - 24.73, 25.01 %
     - 25.89, 25.98 %
     - 24.61, 24.71 %
     - 25.82, 26.01 %
     - 24.56, 24.78 %
   * - slow_hot
     - 23.39, 23.69 %
     - 23.92, 24.25 %
     - 23.99, 24.09 %
     - 24.22, 24.32 %
     - 23.66, 23.89 %
     - 23.99, 24.25 %
   * - fast_cold
     - 25.20, 25.42 %
     - 24.46, 24.68 %
     - 25.41, 25.39 %
     - 24.60, 24.57 %
     - 25.23, 25.26 %
     - 24.46, 24.49 %

The ends are slow_hot at +6 dBm, 1220 MHz (23.39 %, i) and slow_cold at +6 dBm (26.26 %, q),
where the gate crest is smallest and the slope of conduction against vblo largest. The
gates drift by 0.17 mV or less and vblo by 0.10 mV or less over the last 100 ns. The spread
under mismatch is in Valley detectors starved at slow_cold under mismatch.

Attempt with the PMOS replica at a quarter of its density
---------------------------------------------------------

Change: the detector replica at 0.4 uA/um in place of 1.6 uA/um, the threshold replica
already at its PTAT current, no level shift. Run: LO alone, 1220 MHz, four corners at +6
and +10 dBm (2026-12-24). Result: 23.4 % at typical, 24.6 % at slow_hot and 23.6 % at
fast_cold, but 17.6 % and 19.2 % at slow_cold, because the detector's offset against a
replica in weak inversion is PTAT while it was flat against the denser one. The dense
replica and a flat level shift replaced it.

Detector on the gates fed vdet
------------------------------

With ideal drivers on vblo and vcm but the release's detector, vcm dipped 22 mV at 0.1 us:
the gates' DC step passed through the detector coupling, and the charge flowed through the
bias resistors into vdet, through the PMOS replica into the threshold replica and into the
vcm string. The detector now senses the LO filter outputs, whose DC returns to vf, so no
net charge reaches vdet, and the replicas no longer sit on the vcm string.

Return mirror of the threshold replica
--------------------------------------

The threshold replica's 40 uA flows into vcm and a mirror takes it out again. In weak
inversion at 0.5 um, with vcm as its drain voltage, the mirror read 18.1 to 20.6 times its
reference over the corners, and vcm moved by up to 8 mV. At 2 um and 0.5 uA/um it reads
within about 3 uA. vcm reads 1.6 mV above the release at slow_cold and 6 to 7 mV below it at
the other corners (operating point, 2026-12-24), so if_op's pair headroom falls by 7 mV to
0.353 V and its tail margin rises to 0.125 V, both well inside their rows.

Start-up device conducting at fast_cold
---------------------------------------

The first start-up pull-up (0.5/10 um) carried nearly the 2 uA of the device that holds nsu
low at fast_cold, so nsu sat at 0.39 V and the start-up device fed 57 nA into the
reference, 3 % of it. A 0.5/40 um pull-up leaves nsu near vss at every corner.

vblo's step coupled into the reference
--------------------------------------

With a mirror output as vblo's pull-up, vblo's 0.3 V step at LO start reached pref through
that output's gate-drain capacitance. pref recovers through the reference's own impedance,
so every mirrored current carried a tail of about 200 ns, and the gates with them (1.4 mV
at 0.1 us, 0.5 mV at 0.35 us at slow_cold). A low-impedance copy of pref from an NMOS mirror
was tried, but its drain sat 0.5 V above its reference's and the ratio read 11.4 to 13.3
in place of 10 over the corners. vblo's pull-up is now a 14.6 kohm resistor, and the tail
is gone.

vf follower with little gain
----------------------------

The follower's sensing device must copy the 1/0.13 um replica at its current, and its
short channel leaves the loop 20 dB of gain, so vf read 170 to 330 ohm. A longer load and a
wider driver with 65 uA standing in it raised the gain to 26 to 29 dB and brought vf to 63
to 134 ohm at 5 MHz. The replica's drain now sits one PMOS Vsg below vdd, as the
follower's does, which lowered vf by 18 mV until the replica's resistor was made 7 %
longer; vf reads 10 to 11 mV below the release at the four corners (operating point,
2026-12-24), and the bank_stress rows hold (8.13 ohm at slow_cold with +6 dBm against
8.02 ohm, lowest junction 35 mV against 36 mV, 2026-12-24).

Gate stress check at +20 dBm
----------------------------

gate_stress_detects read 1.30 V at +20 dBm against its 1.32 V, where the release read
1.443 V. Above about +16 dBm vblo stops at 0.11 V, where the detectors' drains meet the
fold node, so the gates swing about 0.11 V in place of 0.01 V and their negative crest
reaches 1.03 V below vss in place of 1.17 V. At +20 dBm the switches therefore no longer see
more than 1.32 V, and the row, which checks that lo_stress reads a stress above the limit,
now raises the LO to +22 dBm, where it reads 1.587 V (``signoff sim
signoff/downconverter.toml lo_stress --corner typical --samples 0 --at plo_dbm=22``,
2026-12-24). gate_stress at +10 dBm reads 0.565 V at worst (slow_cold).

A built vector name in an echo
------------------------------

lo_conduction first printed each gate's drift from inside its loop as
``$&gate_{$phase}_drift_mv``, which ngspice 45 does not expand, and every run stopped on an
unknown variable. The loop now sets the two vectors and the prints name them in full.

Bank resistors and the chain's time
-----------------------------------

Each kit resistor is an r3_cmc instance with its own internal and thermal nodes. In a
transient of 200 rhigh resistors in series (2026-12-24), each added five equations and took
about ten times the time of an ideal resistor. A bank unit has two nodes with no DC path
of their own, its gate and its inner node, and they need different levels (the band bit,
and vhi or vf), so each unit needs two resistors unless units share a node. Sharing works
only where two units' nodes carry the same signal:

- In the LO filter, the stage-1 and stage-2 units whose switches share a stage-1 node have
  inner nodes that follow different nodes (an input and a stage-2 node, 0.70 V and 0.37 V
  about their DC at slow_cold with +10 dBm, in different phases), so a shared off gate cannot
  follow both (a gate line shared by every unit of a bit once reached 1.46 V in this way).
  Units whose inner nodes
  follow the same input sit on different stage-1 nodes, so a shared gate of two on units
  would ride neither channel and lose the drive. No LO bank resistor can go.
- In the RF filter, the same pairs on one stage-1 node can share their gate and its resistor
  (160 to 140 resistors). The off gate then couples the two inner nodes, which bridges an
  input of stage 1 to an output of stage 2 of another phase.

Every run below is ``signoff sim signoff/downconverter.toml chain --corner typical
--samples 0 -j 1 --at fch_mhz=1220`` (at +8 dBm unless named), in pairs started together on
2026-12-24 with a load average of 5 to 7 on the 8 cores, because other simulations were
running. The time is that of the deck's run, from its deck to its last record.

.. list-table::
   :header-rows: 1

   * - Chain, typical, 1220 MHz mode
     - Run
     - irr_min_db
     - gain_min_db
   * - first pair: as drawn, +10 dBm
     - 7.2 min (431 s)
     - 65.5 dB
     - -11.97 dB
   * - first pair: RF gates shared on each stage-1 node
     - 6.9 min (416 s)
     - 73.2 dB
     - -12.24 dB
   * - as drawn, run after the first pair
     - 7.2 min (429 s)
     - 76.9 dB
     - -12.24 dB
   * - second pair: as drawn
     - 7.3 min (437 s)
     - 76.9 dB
     - -12.24 dB
   * - second pair: LO banks replaced by linear capacitors of their code-0 value
     - 5.1 min (308 s)
     - 78.2 dB
     - -12.25 dB

Shared RF gates save 3 % of a run and cost 3.7 dB of rejection at typical, because the RF
filter's quadrature error at the 1220 MHz mode rises from -40.0 to -36.0 dB (tuning bench
at typical, 2026-12-24), so the change was not kept. The last row is not a design, and
shows that the LO banks' 40 transistors and 80 resistors take about 30 % of a chain run
(the pair ran side by side), which bounds what any change of the LO bank's devices can save.

Bank junctions forward at +10 dBm
---------------------------------

The lowest junction of a LO bank switch is the filter's DC vf less the swing of the node
that its drain sits on. Both stages put their switches on the stage-1 nodes, which swing
least of the filter's nodes at the LO (0.37 V at slow_cold with +10 dBm, against 0.83 V at
the inputs and 0.40 V at the stage-2 nodes, from a copy of the bank_stress deck that records
the nodes, 2026-12-24), so no side of a unit sees a smaller swing.
vf comes from the replica, 0.27 V at slow_cold and 0.30 V at slow_hot, and does not follow
the LO, while the swing grows 1.6 times from +6 to +10 dBm. The slow corners at +10 dBm
therefore set the lowest junction, not slow_cold at +6 dBm, and the rows
bank_junction_slow_cold_10dbm and bank_junction_slow_hot_10dbm hold them at the 1220 MHz
mode and channel 21. bank_stress prints bank_junction_forward_max_a beside the junction
voltage, the largest junction current of any switch over the window, which reads negative
while every junction stays reverse-biased.

.. list-table::
   :header-rows: 1

   * - Committed cells, +10 dBm
     - 1220 MHz mode
     - Channel 21
   * - slow_cold, lowest junction
     - -0.101 V
     - -0.087 V
   * - slow_cold, largest forward junction current
     - 1.4e-16 A
     - 9.5e-17 A
   * - slow_hot, lowest junction
     - -0.066 V
     - -0.057 V
   * - slow_hot, largest forward junction current
     - 7.5e-12 A
     - 6.2e-12 A

These come from ``signoff sim signoff/downconverter.toml bank_stress --corner slow_cold
--samples 0 -j 2 --at plo_dbm=10 --at fch_mhz=474,1220`` (2026-12-24), whose runs at
temp=105 are slow_hot. Every switch on the stage-1 node s1_1 reads the same lowest junction,
and the largest of them (XMb1b4) carries the largest forward current.
A copy of the bench run to 2.2 us, read over 2.1 to 2.2 us, gives -0.096 V at slow_cold and
-0.061 V at slow_hot at the 1220 MHz mode (2026-12-24), so the 1.1 us figures lie within
5 mV of the settled ones and the junctions stay forward.

Any switch whose diffusion is DC coupled to a stage node needs vf at least the node's swing,
so the junction needs vf of about 0.40 V at the slow corners with +10 dBm. The largest
unit's Vgs is vdd - vf, and at 0.40 V it reads 25.4 ohm at slow_cold with +6 dBm against its
10 ohm budget. Three arrangements were run (Bank junctions at +10 dBm, attempts 1 to 3):

.. list-table::
   :header-rows: 1

   * - Attempt
     - Junctions at +10 dBm
     - On-resistance at slow_cold, +6 dBm
     - Gate crest, typical, +6 dBm
   * - 1. vf 0.37 vdd, banks as drawn
     - -0.010 V (stage-1 inner node)
     - 25.4 ohm
     - not run
   * - 2. vf 0.37 vdd, switches 2.75 times wider, vhi 0.71 vdd
     - +0.077 V or more
     - 8.25 ohm
     - 0.186 V against 0.241 V
   * - 3. vf that follows the LO, vhi 0.71 vdd, banks as drawn
     - +0.027 V or more
     - 8.02 ohm
     - as drawn

Attempt 2 meets every bank row but costs 2.2 dB of gate amplitude, which takes conduction at
slow_hot with +6 dBm to 16.7 %. Attempt 3 meets the junction, on-resistance and gate stress
budgets together with no cost in gate amplitude, because the on-resistance budget is read at
+6 dBm and the junction's worst case at +10 dBm. It needs a vf network that raises vf with
the LO level, which is not part of the banks, so on the committed cells the two rows stay
missed and pending.

.. list-table:: vf for the banks as drawn with vhi at 0.71 vdd
   :header-rows: 1

   * - Corner
     - vf from the replica
     - Stage-1 swing at +10 dBm
     - vf needed at +10 dBm
     - vf allowed at +6 dBm
   * - slow_cold
     - 0.27 V
     - 0.37 V
     - at least 0.40 V
     - at most 0.31 V
   * - slow_hot
     - 0.30 V
     - 0.37 V
     - at least 0.40 V
     - not budgeted
   * - typical
     - 0.39 V
     - 0.36 V
     - at least 0.39 V
     - not budgeted
   * - fast_cold
     - 0.48 V
     - 0.36 V
     - at least 0.39 V
     - not budgeted
   * - ff, 1.32 V, 105 C
     - 0.51 V
     - 0.36 V
     - at least 0.39 V
     - not budgeted

The stage-1 swing is vf less the lowest junction that bank_stress reads on the committed
cells at +10 dBm at the 1220 MHz mode (``--corner typical`` and ``--corner fast_cold`` with
``--at plo_dbm=10 --at fch_mhz=1220``, 2026-12-24, and the slow runs above). The need at
+10 dBm is that swing plus 0.03 V. vhi at 0.71 vdd clears the stage-1 inner nodes of the
off units, which swing by 0.70 V about vhi and sag by up to 45 mV at 105 C, and it raises
the gate stress at ff, 1.32 V, 105 C with +10 dBm from 1.170 V to 1.249 V. The 0.31 V at
+6 dBm is the vf at which the largest unit reaches 10 ohm, between the 8.02 ohm read at
0.27 V and the 25.4 ohm at 0.40 V with the overdrive taken as linear in vf.

A vf floor that follows the LO, built and not kept
--------------------------------------------------

The vf network of attempt 3 was then built in a copy of the project (2026-12-24). A second
loop in lo_bias, the floor, sourced current into vf beside XMdrv and never sank it, so vf was
the larger of the replica's value and the lowest stage-1 excursion plus 85.6 mV (0.079 vdd).
Four PMOS detectors took the stage-1 nodes through 0.25 pF each against a reference on the
other side of a 4 uA pair, and drove a PMOS the size of XMdrv, compensated by 0.22 pF with
38 kohm in series. vhi moved to 0.71 vdd. Each run below is ``signoff sim
signoff/downconverter.toml BENCH --samples 0 -j 1`` at the corner and ``--at`` values given.

.. list-table::
   :header-rows: 1

   * - Bench, corner, LO, channel
     - Figure with the floor
     - Committed cells
   * - bank_stress, slow_cold, +10 dBm, channel 21
     - lowest junction +0.040 V, largest unit 30.2 ohm
     - -0.087 V
   * - bank_stress, slow_hot, +10 dBm, 1220 MHz mode
     - lowest junction +0.064 V
     - -0.066 V
   * - bank_stress, slow_cold, +6 dBm, channel 21
     - largest unit 8.89 ohm, lowest junction +0.067 V
     - 8.02 ohm, +0.044 V
   * - gate_loops, four corners
     - floor margin 78.8 to 82.0 degrees, vf and vblo margins as before
     - no floor
   * - gate_settling, slow_cold, +10 dBm, 1220 MHz mode
     - gates within 1 mV after 525 ns, vblo 458 ns, conduction 459 ns
     - 245, 133 and 249 ns

The floor meets both junction rows and the on-resistance at +6 dBm, but it breaks the gate
settling. At +10 dBm it lifts vf by about 0.14 V after the LO starts, and that step reaches
the gates through the 5 pF gate coupling and the vblo detectors through their 216 fF. The
gates stand 65 mV high at 150 ns and return with the gate network's slowest mode, near
70 ns, so even a vf step that ended at once would leave about 2 mV at 0.25 us, where the
chain's window opens. The floor also engages at +8 dBm at the slow corners, where the locked
rows run, and at +10 dBm it leaves the largest unit at 30 ohm at slow_cold. A later window
for every chain run would cost about 17 % of CI's chain time. The floor was therefore not
kept, and the two junction rows stay pending with the committed cells' figures. Closing them
needs a vf step that does not reach the gates, for example a gate network whose slowest mode
is below 45 ns, at some cost of gate amplitude.

Rejection at +10 dBm read while the gate bias settles
-----------------------------------------------------

``make crossings`` read 65.5 dB at +10 dBm at the 1220 MHz mode against 77.2 dB at +6 dBm
(typical, no mismatch). The settled circuit does not fall: the chain's FFT window (0.25 to
2.25 us) holds the last part of the gate bias settling, and the wanted tone's phase still
moves there, so its spectrum spreads into the image bin 4 MHz away. The runs below split
the chain at typical with the LO at +10 dBm, each a ``signoff sim signoff/downconverter.toml
chain --corner typical --samples 0 -j 1 --at plo_dbm=10 --at fch_mhz=1220`` in a copy of the
project with the change named (2026-12-24).

.. list-table::
   :header-rows: 1

   * - Chain at +10 dBm, typical, 1220 MHz mode
     - irr_32_db
     - irr_36_db
     - irr_40_db
   * - as drawn
     - 71.4 dB
     - 65.5 dB
     - 65.6 dB
   * - LO banks replaced by linear capacitors of their code-0 value (bridge and both shunts)
     - 70.2 dB
     - 67.8 dB
     - 67.9 dB
   * - RF banks replaced in the same way
     - 71.3 dB
     - 65.6 dB
     - 65.8 dB
   * - RF tones at -50 dBm in place of -40 dBm
     - 71.7 dB
     - 65.2 dB
     - 65.7 dB
   * - run to 4.25 us, so that the window opens at 2.25 us
     - 78.6 dB
     - 76.5 dB
     - 80.6 dB

Neither bank carries the fall, and it does not move with the tone level, so it is linear in
the wanted tone. The two IF points whose image lies 4 MHz above the wanted tone (36.125 and
40.125 MHz) fall most, and the point 8 MHz below (32.125 MHz) least. A least-squares fit of
the wanted tone in 125 ns pieces of the as-drawn record shows the cause: its amplitude is
settled by 0.9 us, but its phase moves from -158.9 deg at 0.9 us to -160.8 deg at 2.1 us with
a time constant of about 0.4 us. A copy of lo_conduction run to 2.25 us (same date) gives
the gate DC the same time constant. From 0.25 us to the end of the run the gate DC falls
by 60 mV at +10 dBm against 34 mV at +6 dBm, and at 1.25 us it still lies 3 mV above its
final value at +10 dBm. The LO phase at the gates moves by only 0.01 deg over the last
microsecond, so the drift follows the gate DC through the mixers, not the LO filter's
phase.

A plain tone fit over the last microsecond does not show that the reading is settled. On
run 1 of the as-drawn record it puts the image at -64.1 dB and the undriven 40.125 MHz point
at -70.5 dB against the wanted tone. With the wanted tone's envelope taken as a polynomial
in time, the image reads -77 to -81 dB and the undriven point -93 dB or lower. On the record
run to 4.25 us the plain fit over its last microsecond gives -77.1, -81.1 and -78.0 dB for
the three runs, with the undriven points at -94 dB or lower.

At typical the fix lies in the gate bias settling, or in a later window, not in the banks.
The row irr_typical_10dbm holds +10 dBm at typical with the specification's 48 dB on the
chain as CI runs it, which reads 65.5 dB.

At slow_hot the chain, at its 16 steps a LO period, still reads 64.5 dB at +10 dBm when run
to 4.25 us, and over its last microsecond the undriven points lie at -89 dB or lower while the
image stays at -65 dB. These runs are ``signoff sim signoff/downconverter.toml chain --corner
slow_hot --samples 0 -j 1 --at plo_dbm=10 --at fch_mhz=1220`` with the 4.25 us deck in copies
of the project (2026-12-24):

.. list-table::
   :header-rows: 1

   * - Chain at +10 dBm, slow_hot, run to 4.25 us
     - irr_32_db
     - irr_36_db
     - irr_40_db
   * - as drawn
     - 66.0 dB
     - 65.9 dB
     - 64.5 dB
   * - LO banks replaced by linear capacitors of their code-0 value at typical
     - 77.5 dB
     - 74.5 dB
     - 74.1 dB
   * - vf at 0.37 vdd and vhi at 0.71 vdd (Bank junctions at +10 dBm, attempt 3)
     - 74.9 dB
     - 73.1 dB
     - 71.7 dB

That reading depends on the chain's time step and is not a property of the circuit, so the
two changes in the table move the 16-step reading and show no loss in the banks. No row binds
at this condition, and the bank junction rows at +10 dBm are read by bank_stress on their own.

Valley detectors starved at slow_cold under mismatch
----------------------------------------------------

At slow_cold with the LO at +6 dBm, the chain under CI's four mismatch samples read 39.5 dB
worst rejection on sample 4, with the switches never above threshold and the gain at
-19.7 dB, and 44.3 dB on sample 1 at 22.8 % conduction (``signoff sim
signoff/downconverter.toml chain --corner slow_cold --samples 4 --at plo_dbm=6``,
2026-12-24). lo_conduction read 0.0 % on the same sample. No row looked there: the mismatch
rows read +8 dBm, and the conduction rows ran without mismatch.

The four detectors carry the difference of two mirror outputs, XMfold less XMload. XMfold
mirrored eight times a diode at Vds = Vgs, while its own drain, fold, sits at four Vt, about
82 mV at slow_cold. At 0.3 um the drain-induced shift gave 6.7 of the 11 uA it was meant to
sink, and with the LO off the detectors carried 1.25 uA at slow_cold against 4.6 uA at
typical and 5.9 uA at slow_hot. An operating point of lo_bias alone over 30 seeds at
slow_cold (2026-12-24) read 1.43 uA mean, 0.72 uA a sigma and 0.41 uA at worst, so a sample
could leave the vblo loop almost nothing to close on. On sample 4 vblo then sat 83 mV below
its nominal value.

The sink is now a low-voltage cascode mirror: XMfold_rc, a copy of the cascode at its
density, holds the reference at fold's drain voltage, the ratio is 2 to 1 at 1 um, and the
reference carries 8 uA. With the LO off the detectors carry 8.54 uA at typical, 5.64 uA at
slow_cold, 9.31 uA at slow_hot and 8.02 uA at fast_cold, and the same 30 seeds read 5.74 uA
mean, 0.37 uA a sigma and 5.05 uA at worst at slow_cold.

The old bias had been centred with the starved detector in it. With the sink mended and
nothing else changed, the detectors' valley Vsg rose by 27 to 56 mV, about 23 mV more at
slow_cold than at the other corners, and lo_conduction read 28.6 to 35.0 % over the four
corners. The level shift was recentred in three steps, each run with lo_conduction at the
four corners and the four crossings at +6 and +10 dBm: all of it in rppd (PTAT and free of
the RC corner) brought the whole set to 24.2 to 27.9 %, a divider that passes 0.86 of the
gate amplitude in place of 0.795, with the shift at 92 mV, balanced +6 against +10 dBm (23.5
to 26.4 %), and a smaller shunt in place of a larger coupling capacitor brought the gates'
settling back from 281 to 253 ns at slow_cold with +10 dBm. The vblo loop's gain rose with
the sink's output resistance, which left 54 degrees at fast_cold, so its compensation is now
0.27 pF with a 22 kohm zero (74.7 degrees at worst).

.. list-table:: slow_cold, 1220 MHz mode, CI's four mismatch samples, 2026-12-24 and 2026-12-25
   :header-rows: 1

   * - Figure
     - Before
     - Now
   * - Chain at +6 dBm, worst rejection over the four samples
     - 39.48 dB (sample 4)
     - 48.77 dB (sample 4)
   * - Chain at +6 dBm, worst gain over the four samples
     - -19.66 dB
     - -11.94 dB
   * - Chain at +6 dBm, conduction of the four samples
     - 0.0 to 26.1 %
     - 25.7 to 26.9 %
   * - lo_conduction at +6 dBm, i switch, the four samples
     - 0.0 to 25.9 %
     - 25.5 to 26.9 %

The rows irr_mismatch_slow_cold_6dbm, conduction_i_mismatch_slow_cold and
conduction_q_mismatch_slow_cold hold this case in CI. Over 16 samples (``signoff sim
signoff/downconverter.toml lo_conduction --corner slow_cold,slow_hot --samples 16 --at
plo_dbm=6,10 --at fch_mhz=1220``, 2026-12-25) conduction reads 25.0 to 27.8 % at slow_cold
and 22.2 to 25.5 % at slow_hot with +6 dBm, 0.61 to 0.70 % a sigma, and 23.1 to 26.1 % at
+10 dBm, 0.42 to 0.43 % a sigma. About half of that variance is the switches' own threshold
mismatch (the same bench with only the mixers mismatched, 8 samples, read 0.45 to 0.48 %), so
the two ends at +6 dBm sit about 2.3 sigma from the 22 and 28 % bounds.

The three rows add four chain runs and eight lo_conduction runs to CI, which took 1914 s on
8 cores (the .ci/run of commit 88eccd1, 2026-12-25). The shorter conduction at typical, near
24 % in place of 25 %, raises the IF port's resistance from 2234 to 2411 ohm, and the noise
estimate from 21.84 to 22.04 dB, over its 22 dB stretch goal (noise bench at typical on both
cells, 2026-12-25). Raising typical conduction would take the margin from slow_cold under
mismatch, so the stretch row stays unmet and is listed in signoff/pending.

CI time
-------

CI's spec group makes 83 simulations, one for each bench, corner, mismatch sample and ``at``
combination that a row of signoff/downconverter.toml names, where rows that share a run share
it. The three planted faults of that configuration then rerun their rows, one run each, side
by side, and signoff/if_ppf.toml runs beside the spec group on two cores. Each time below is
one run of ``signoff sim signoff/downconverter.toml BENCH --corner CORNER --samples 0 -j 1``,
with ``--at`` as named (2026-12-24). Other simulations kept the machine's load average at 6 to
8 throughout, which is about what CI puts on its eight cores.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs in CI
     - Run timed
     - Before
     - Now
   * - chain, 1220 MHz mode
     - 21: four corners with four samples each, and typical at +10 dBm
     - typical; slow_hot
     - 472 s; 461 s
     - unchanged
   * - chain, UHF channels
     - 3, and 1 fault rerun
     - channel 21, slow_hot
     - 220 s
     - unchanged
   * - compression
     - 1
     - slow_cold
     - 1039 s
     - unchanged
   * - noise
     - 1
     - typical
     - 395 s
     - unchanged
   * - model
     - 4, and 1 fault rerun
     - typical
     - 374 s
     - 287 s
   * - lo_stress, +10 dBm
     - 4
     - slow_cold
     - 156 s
     - 70 s
   * - lo_stress, +22 dBm
     - 1
     - typical
     - 516 s
     - 221 s
   * - bank_stress, 1220 MHz mode
     - 4
     - slow_cold and slow_hot at +6 and +10 dBm; fast_cold at 105 C
     - 243 to 315 s
     - 115 to 133 s
   * - bank_stress, channel 21
     - 4
     - slow_cold and slow_hot at +6 and +10 dBm; fast_cold at 105 C
     - 88 to 119 s
     - 43 to 63 s
   * - lo_conduction
     - 16
     - slow_hot, +10 dBm
     - 79 s
     - unchanged
   * - tuning
     - 4, and 1 fault rerun
     - typical
     - 27 s
     - unchanged
   * - gate_loops, bias_start, bias_loop, if_op, if_ppf_block
     - 4 each
     - typical
     - 2.5 to 6.5 s
     - unchanged

The chain runs at channels 45 and 69 were not timed; the estimate takes 285 s and 350 s for
them, linear in the LO frequency between the two timed runs. The chain at slow_cold and
fast_cold takes the typical run's time. signoff/if_ppf.toml was not run; the estimate holds two
cores for its first 300 s. gate_settling runs outside CI, since no row reads it.

The estimate packs the runs onto eight cores, longest first, and adds the longest fault rerun
and 80 s for setup, layout and tests (what the CI run of 2341 s in the README's Results spent
outside the spec group and the faults). It is an estimate from single runs, not a CI run.

.. list-table::
   :header-rows: 1

   * - Estimate on 8 cores
     - Before
     - Now
   * - Simulation in the spec group
     - 17,800 s
     - 16,000 s
   * - Spec group
     - 2310 s
     - 2073 s
   * - Faults
     - 374 s (the model rerun)
     - 287 s (the model rerun)
   * - CI
     - 46.1 min
     - 40.7 min

Taken in the order of the rows in place of longest first, the spec group is 2459 s before and
2133 s now, and CI 48.5 and 41.7 minutes. The chain's 24 runs take 10,700 s of the 16,000 s,
so they alone fill 22 minutes of the eight cores, and compression is one run of 17 minutes.
35 minutes needs about 2,700 s less simulation in the spec group, or a quarter of the chain's.
The chain run timed here took 472 s, against 331 s in A 1.5 us window and a tone reader that
solves for the listed tones, which ran the earlier gate bias with two runs side by side. If
every run shrank in that ratio, the estimates would be 32 minutes before and 28 minutes now.

Two runs a chain
~~~~~~~~~~~~~~~~

Each chain run drove one wanted and one image tone in each of three transients, so every IF
point took its wanted gain from one transient and its image gain from another. The deck now
drives all three IF points in each of two transients: 32.125 and 40.125 MHz wanted with
36.125 MHz image, then 36.125 MHz wanted with 32.125 and 40.125 MHz image. At -40 dBm a tone,
no third-order product of the three tones lands on an IF point, and chain_post.py checks that
34.125 MHz, which no source drives, stays 20 dB below the tones. The figures agree with the
three-transient deck at the same corner and channel:

.. list-table:: Chain at slow_hot, +8 dBm, without mismatch (2026-12-24)
   :header-rows: 1

   * - Figure
     - Three transients, 1220 MHz mode
     - Two transients, 1220 MHz mode
     - Three transients, channel 21
     - Two transients, channel 21
   * - irr_32_db, irr_36_db, irr_40_db
     - 77.43, 74.54, 73.94 dB
     - 77.43, 74.55, 73.94 dB
     - 78.71, 74.60, 78.03 dB
     - 78.70, 74.64, 77.97 dB
   * - gain_32_db, gain_36_db, gain_40_db
     - -13.009, -13.421, -13.798 dB
     - -13.010, -13.422, -13.799 dB
     - -12.466, -12.873, -13.245 dB
     - -12.466, -12.874, -13.245 dB
   * - conduction, power
     - 24.751 %, 6.045 mW
     - 24.751 %, 6.045 mW
     - not compared
     - not compared
   * - Run time
     - 528 s
     - 279 s
     - 199 s
     - 107 s

The three-transient figures are the nominal runs of ``scripts/mismatch_split.py all --corner
slow_hot --cores 4``; the two-transient ones are ``signoff sim signoff/downconverter.toml chain
--corner slow_hot --samples 0 --at fch_mhz=1220,474 --at plo_dbm=8 -j 2``. The machine's load
average was 7 to 11 during both, so the times compare only roughly. A third of each chain run
is saved, about 3,600 s of the spec group's simulation by the table above.

What changed
~~~~~~~~~~~~

The gate bias settles within 0.26 us of the LO starting (Gate bias settling after the LO
starts), so lo_stress and bank_stress now run 0.5 us in place of 1.1 us and read the last
100 ns, and the model bench reads its bias levels over 0.4 to 0.5 us in place of 1.0 to
1.1 us. Each prints the drift of what it reads from the 100 ns before its window:
vgc_drift_mv from lo_stress, bank_vgc_drift_mv, bank_junction_drift_mv and bank_ron_drift_ohm
from bank_stress, and bias_drift_mv from the model bench. bank_stress keeps 42 steps a LO
period, because 21 steps would read a crest up to 1.1 % low, 4 mV on the junction rows, on the
side that passes.

The 0.5 us form of bank_stress is not settled everywhere. In the CI run of commit d3bf8a6
(2026-12-24) the junction rows at +10 dBm read -0.097 V at slow_cold and -0.063 V at slow_hot,
4 mV above the -0.101 V and -0.066 V of the 1.1 us form. Both shifts are on the passing side,
and at slow_cold the worst device moved from XMb1b4 to XMb1b0. The off units' inner nodes take
their DC through 200 kohm and still move after 0.5 us. bank_junction_drift_mv compares only
the last two 100 ns windows, so it reads 0.14 to 0.18 mV and misses this move. The two rows
stay missed and pending either way. The junction row at slow_cold with +6 dBm reads 0.035 V,
against 0.036 V in the 1.1 us form, so its 35 mV of margin is not at stake. The bench still
needs a run long enough for the inner nodes to settle, or a start that sets them, before its
figures can be taken as settled. Gate stress at slow_hot reads 5.7 mV higher in the short form
(above), which is on the failing side.

.. list-table:: Figures before and after, same corner and ``at``
   :header-rows: 1

   * - Run
     - Figure
     - 1.1 us
     - 0.5 us
     - Drift, last 100 ns
   * - lo_stress, slow_cold, +10 dBm
     - vgc_max_v
     - 0.56471 V
     - 0.56486 V
     - -0.52 mV
   * - lo_stress, typical, +22 dBm
     - vgc_max_v
     - 1.5872 V
     - 1.5882 V
     - -4.5 mV
   * - bank_stress, slow_cold, +10 dBm, 1220 MHz
     - bank_junction_min_v; bank_vgc_max_v
     - -0.097024 V; 0.98819 V
     - -0.097081 V; 0.98928 V
     - +0.14 mV; -0.36 mV
   * - bank_stress, slow_hot, +10 dBm, 1220 MHz
     - bank_junction_min_v; bank_vgc_max_v
     - -0.062505 V; 0.97464 V
     - -0.062638 V; 0.98031 V
     - +0.18 mV; -1.64 mV
   * - bank_stress, fast_cold at 105 C, +10 dBm, 1220 MHz
     - bank_vgc_max_v; bank_junction_min_v
     - 1.1603 V; 0.15829 V
     - 1.1615 V; 0.15826 V
     - -0.56 mV; +0.03 mV
   * - bank_stress, slow_cold, +10 dBm, channel 21
     - bank_junction_min_v; bank_ron_max_ohm
     - -0.082676 V; 8.4323 ohm
     - -0.082684 V; 8.3676 ohm
     - +0.14 mV; +0.05 ohm
   * - bank_stress, slow_cold, +6 dBm, 1220 MHz
     - bank_vgc_max_v; bank_junction_min_v
     - 0.88194 V; 0.034857 V
     - 0.88252 V; 0.034822 V
     - -0.19 mV; +0.09 mV
   * - bank_stress, fast_cold at 105 C, +10 dBm, channel 21
     - bank_ron_max_ohm; bank_vgc_max_v; bank_junction_min_v
     - 6.5125 ohm; 1.1494 V; 0.17758 V
     - 6.5120 ohm; 1.1494 V; 0.17758 V
     - +0.001 ohm; -0.01 mV; +0.03 mV
   * - bank_stress, slow_cold, +6 dBm, channel 21
     - bank_ron_max_ohm; bank_junction_min_v
     - 8.1311 ohm; 0.042615 V
     - 8.1255 ohm; 0.042595 V
     - +0.004 ohm; +0.10 mV
   * - bank_stress, slow_hot, +6 dBm, channel 21
     - bank_ron_max_ohm
     - 10.241 ohm
     - 10.238 ohm
     - +0.003 ohm
   * - model, typical
     - gain_error_db; irr_spread_db
     - 0.4943 dB; 7.0201 dB
     - 0.4943 dB; 7.0198 dB
     - 0.24 mV, the largest of the four bias levels
   * - model, slow_hot
     - gain_error_db; irr_spread_db
     - 0.4368 dB; 21.494 dB
     - 0.4367 dB; 21.494 dB
     - 0.36 mV

The slow_hot runs are slow_cold's runs with ``--at temp=105``, because the two corners differ
only in temperature, so every one of the eight bank_stress runs of CI was compared, and
lo_stress at two of its five. Every junction figure agrees within 0.2 mV, the on-resistance at
the points of both on-resistance rows within 0.006 ohm, and every gate stress within
1.2 mV, except at slow_hot at the 1220 MHz mode, where the off units' inner nodes (200 kohm
to their line) still settle and the stress reads 5.7 mV higher, on the side of the limit. At channel 21 with
+10 dBm, where no on-resistance row reads, the on-resistance reads 0.065 ohm low and still
drifts by 0.05 ohm in 100 ns. The model bench keeps every figure within 0.001 dB. Its bias
run now takes 86 s against 173 s at typical and 85 s against 162 s at slow_hot, while its
whole runs vary by 30 % with the load (220 to 265 s in three runs at typical), so the estimate
takes the timed run less the bias run's saving, 287 s. Over CI the shorter runs take 1,800 s
of simulation out of the spec group, 4.0 minutes of its estimate, and 87 s out of the faults,
5.4 minutes in all.

The model bench's first bias reading took every window measure from the node's name after a
measure of the same name had been made, which hides the node in ngspice, so vcm and vblo read
zero in the window before and the drift read 443 mV. Its integrals now come first, and each
read window's integral must give the measured mean, so that a failed measure stops the bench.
