# filigree-tuner downconverter

This is a SAW-less image-reject downconverter for a DVB-T tuner on IHP SG13G2. A
1183.875 MHz LO brings the 1220 MHz channel down to a 36.125 MHz IF, and the image at
1147.75 MHz is rejected across 32.125 to 40.125 MHz. The chain is a double-quadrature
passive mixer of sg13_lv devices at 1.2 V. Its image rejection comes from two
four-stage IF polyphase filters whose poles are staggered, so that rejection holds over
plus and minus 20 % of absolute RC spread.

```
            rf_ppf                 mixer x4              if_amp x4            if_ppf
 rfp ─┬─ 2-stage RC ─ rf_i± ─┬──── ii ── IF ii± ─────── gain ── ii_o± ─┐
 rfn ─┘  polyphase    rf_q± ─┼──── iq ── IF iq± ─────── gain ── iq_o± ─┴─ filter A ─┐
                              ├──── qi ── IF qi± ─────── gain ── qi_o± ─┐            ├── outp/outn
                              └──── qq ── IF qq± ─────── gain ── qq_o± ─┴─ filter B ─┘
 lop ─┬─ lo_ppf ─ lo_i±, lo_q± ── gates of all 16 switches (DC = vblo)
 lon ─┘     ▲
        lo_bias: vcm (switch sources, IF amp inputs), vblo (gates)      if_bias: vbp (IF amp tails)
```

Filter B takes the RF-Q pair rotated by one phase (qq as its i phase, -qi as its q
phase), so that it adds in phase with filter A.

## Results

Figures from `signoff run signoff/downconverter.toml` on 2026-12-22, on the schematic
with estimated wire loads; the IF filters are not drawn yet. Mismatch rows take four
fixed-seed samples at each corner. Gain is the differential IF voltage over the
open-circuit EMF of the 100 ohm source, never over the matched voltage.

| Row | Limit | Worst | Where |
|---|---|---|---|
| Image rejection, 32.125 / 36.125 / 40.125 MHz, typical | ≥ 48 dB | 78.6 / 79.3 / 76.2 dB | typical |
| Image rejection, every corner, mismatch | ≥ 40 dB | 43.9 / 43.2 / 42.8 dB | typical, sample 4 |
| Conversion gain, worst IF point | ≥ -16 dB | -13.6 dB | slow_hot |
| Supply power | ≤ 10 mW | 7.98 mW | typical |
| Input 1 dB compression | ≥ -20 dBm | -6.7 dBm | slow_cold |
| Gate-to-channel voltage, LO at +10 dBm | ≤ 1.32 V | 0.657 V | slow_cold |
| Phase margin of the IF bias loop | ≥ 60° | 77.8° | fast_cold |
| Switch conduction, share of the LO period | 22 to 28 % | 24.6 to 25.6 % | all corners |
| Noise figure, estimate from .noise (stretch) | ≤ 22 dB | 20.5 dB | typical |
| Model gain agreement and rejection spread | ≤ 1 dB, ≤ 3 dB | not built | |

The noise figure is an estimate from .noise. The front end's term (17.6 dB) is added by
hand from the impedance and gain of one IF port, measured in a transient, with the four
ports taken as uncorrelated; that reading can be up to 3 dB low in the front-end term.
Outside CI, `make other-corners` (2026-12-22) ran noise and compression at the corners
that their rows leave out, with no ngspice error. Input 1 dB compression reads -5.1 dBm at
slow_hot and -6.2 dBm at fast_cold. The noise figure estimate reads 19.1 dB at slow_cold,
22.5 dB at slow_hot and 18.9 dB at fast_cold.

The run ends in SIGNOFF OPEN: every row that fails, and every part not built yet, is
listed in signoff/pending with its reason. Only SIGNOFF PASS is signed off.

## Use

You need ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3.11 with the
packages in requirements.txt, and `signoff`, the sign-off command that this project is
judged by. From a fresh clone, this runs the chain at typical and prints its figures:

```
make chain
```

This runs the tests and the whole sign-off, as CI does (about 25 minutes on 8 cores):

```
make test
```

`make review` reruns the design review's runs outside CI (doc/design_review.rst).

## Layout of the repository

| Path | Contents |
|---|---|
| cells/ | One SPICE subcircuit a block, and the top cell downconverter |
| benches/ | ngspice decks and their post scripts |
| filigree/ | The FFT tone reader and the ideal polyphase filter solver |
| scripts/ | gm/ID tables from the kit's models, IF filter pole placement, the LO capacitor skew run |
| signoff/ | The sign-off configuration, the locked limits and the pending list |
| doc/ | The design review table and the design notes |
| tests/ | pytest tests, with test inputs in tests/cases/ |

## Ports

| Port | Function |
|---|---|
| vdd, vss | 1.2 V supply (1.08 to 1.32 V) and ground |
| rfp, rfn | RF input from a 100 ohm differential source, AC coupled on chip |
| lop, lon | LO input from a 100 ohm differential source, +8 dBm nominal, at most +10 dBm |
| outp, outn | Differential IF output into 2 pF in parallel with 10 kohm |
