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
