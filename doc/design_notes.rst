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
