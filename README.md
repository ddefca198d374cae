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
phase), so that it adds in phase with filter A. Both IF filters are drawn as one array,
with B at the point reflection of A about the array centre, and every row is simulated
with that array extracted.

![IF filter array](doc/if_ppf_layout.png)

## Results

Figures from `.ci/run` on a clean clone of commit b8dbe79 (2026-12-23), read from
build/signoff/downconverter/spec/values.csv and build/signoff/if_ppf/spec/values.csv. Every
chain row simulates the schematic of every block except the IF filters, which are extracted
from their drawn array (capacitance only). The mismatch rows take four fixed-seed samples at
each corner, and the model rows come from the Python model against one chain run at each
corner. doc/datasheet.rst has the curves.

| Row | Limit | Worst | Where | Margin | Netlist |
|---|---|---|---|---|---|
| Image rejection at 32.125 MHz IF, every corner, mismatch | at least 40 dB | 51.7 dB | slow_hot sample 2 | 11.7 dB | schematic, IF filters extracted |
| Image rejection at 36.125 MHz IF, every corner, mismatch | at least 40 dB | 50.7 dB | slow_hot sample 2 | 10.7 dB | schematic, IF filters extracted |
| Image rejection at 40.125 MHz IF, every corner, mismatch | at least 40 dB | 49.1 dB | slow_hot sample 2 | 9.14 dB | schematic, IF filters extracted |
| Image rejection at 32.125 MHz IF, typical, no mismatch | at least 48 dB | 79.1 dB | typical | 31.1 dB | schematic, IF filters extracted |
| Image rejection at 36.125 MHz IF, typical, no mismatch | at least 48 dB | 76.4 dB | typical | 28.4 dB | schematic, IF filters extracted |
| Image rejection at 40.125 MHz IF, typical, no mismatch | at least 48 dB | 81.6 dB | typical | 33.6 dB | schematic, IF filters extracted |
| Image rejection, worst IF point, typical (stretch) | at least 55 dB | 76.4 dB | typical | 21.4 dB | schematic, IF filters extracted |
| Conversion gain, IF voltage over available source voltage, worst IF point | at least -16 dB | -12.0 dB | slow_hot | 3.99 dB | schematic, IF filters extracted |
| Supply power | at most 10 mW | 7.96 mW | typical | 2.04 mW | schematic, IF filters extracted |
| Input 1 dB compression point | at least -20 dBm | -6.53 dBm | slow_cold | 13.5 dB | schematic, IF filters extracted |
| Largest gate-to-channel voltage of any switch, LO at +10 dBm | at most 1.32 V | 0.754 V | slow_cold | 0.566 V | schematic, IF filters extracted |
| Phase margin of the IF bias reference loop | at least 60 deg | 76.5 deg | fast_cold | 16.5 deg | schematic, IF filters extracted |
| Model conversion gain against the transistors (model) | at most 1 dB | 0.464 dB | slow_cold | 0.536 dB | model |
| Change of model image rejection over absolute R error of -20 to +20 percent (model) | at most 3 dB | 22.6 dB | fast_cold | missed by 19.6 dB | model |
| Noise figure, estimate from .noise (stretch) | at most 22 dB | 19.8 dB | typical | 2.23 dB | schematic, IF filters extracted |
| Gate-to-channel voltage read with the LO raised to +20 dBm | at least 1.32 V | 1.61 V | typical plo_dbm=20 | 0.293 V | schematic, IF filters extracted |
| Share of the LO period in which a switch's Vgs exceeds its model threshold | 22 to 28 % | 26.9 % | fast_cold | 1.1 % | schematic, IF filters extracted |
| Smallest source-drain voltage of the IF amplifier input pairs | at least 0.25 V | 0.376 V | fast_cold | 0.126 V | schematic |
| IF amplifier tail source-drain voltage above its saturation voltage | at least 0.05 V | 0.0906 V | slow_cold | 0.0406 V | schematic |
| IF filter rejection, band minimum at the corner's own RC | at least 70 dB | 73.0 dB | slow_hot | 2.96 dB | extracted IF filters |
| IF filter rejection, band minimum with the typical sheet resistance times 0.80 | at least 70 dB | 82.0 dB | typical | 12.0 dB | extracted IF filters |
| IF filter rejection, band minimum with the typical sheet resistance times 1.23 | at least 70 dB | 72.7 dB | typical | 2.71 dB | extracted IF filters |
| Filters A and B together over filter A alone, wanted sequence | 5.9 to 6.1 dB | 6.02 dB | typical | 0.0794 dB | extracted IF filters |
| Share of the LO period in which an i-phase switch's Vgs exceeds its model threshold, LO alone at +6 dBm | 22 to 28 % | 27.2 % | fast_cold plo_dbm=6 | 0.76 % | schematic, IF filters extracted |
| Share of the LO period in which a q-phase switch's Vgs exceeds its model threshold, LO alone at +6 dBm | 22 to 28 % | 27.3 % | fast_cold plo_dbm=6 | 0.73 % | schematic, IF filters extracted |
| Share of the LO period in which an i-phase switch's Vgs exceeds its model threshold, LO alone at +10 dBm | 22 to 28 % | 26.5 % | fast_cold plo_dbm=10 | 1.52 % | schematic, IF filters extracted |
| Share of the LO period in which a q-phase switch's Vgs exceeds its model threshold, LO alone at +10 dBm | 22 to 28 % | 26.5 % | fast_cold plo_dbm=10 | 1.46 % | schematic, IF filters extracted |

The IF filter array has zero DRC errors and an LVS match of 64 devices and 11 ports. The
three planted faults are caught: one mixer's LO pair swapped fails irr_36_typical, filter B
fed without its rotation fails model_gain_agreement, and one filter unit wired to the wrong
phase fails LVS. model_irr_spread is unmet after three recorded attempts and stays in
signoff/pending with its best figure.

## Use

You need ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3.11 with the
packages in requirements.txt, and `signoff`, the sign-off command that this project is
judged by. From a fresh clone, this runs the chain at typical and prints its figures:

```
make chain
```

This draws the IF filter array, runs the tests and both sign-off configurations, as CI
does (31.8 minutes on 8 cores, with the three planted faults):

```
make test
```

`make layout` draws the IF filter array into build/gds/if_ppf.gds (KLayout makes the kit's
PCells, gdstk places and wires them) and prints each phase's wire resistance and
capacitance. These targets run outside CI, and their results are written in doc/:

| Target | Runs | Results |
|---|---|---|
| `make review` | the design review's runs | doc/design_review.rst |
| `make split` | chain mismatch in one block group at a time, 16 samples | doc/matching.rst |
| `make mismatch16` | chain mismatch in every block, 16 samples at typical and slow_hot | doc/design_notes.rst |
| `make crossings` | each block's shortest bench at the crossings, and the LO at +6 and +10 dBm | doc/crossings.rst |
| `make datasheet` | the datasheet's curves, from the build folder of a sign-off run | doc/datasheet.rst |

## Layout of the repository

| Path | Contents |
|---|---|
| cells/ | One SPICE subcircuit a block, and the top cell downconverter |
| benches/ | ngspice decks, their post scripts, the model bench (model_bench.py) and the crossing corners (crossings.toml) |
| filigree/ | The FFT tone reader, the polyphase filter solver and the chain model |
| scripts/ | gm/ID tables from the kit's models, IF filter pole placement and layout, the mismatch split, the LO capacitor skew run, the datasheet curves |
| signoff/ | The sign-off configurations (the chain, and the drawn IF filter alone), the locked limits and the pending list |
| doc/ | The datasheet, the porting note, the design review table, the design notes, matching, crossings and the IF filter layout |
| tests/ | pytest tests, with test inputs in tests/cases/ and the planted faults in tests/faults/ |

## Ports

| Port | Function |
|---|---|
| vdd, vss | 1.2 V supply (1.08 to 1.32 V) and ground |
| rfp, rfn | RF input from a 100 ohm differential source, AC coupled on chip |
| lop, lon | LO input from a 100 ohm differential source, +8 dBm nominal, at most +10 dBm |
| outp, outn | Differential IF output into 2 pF in parallel with 10 kohm |
