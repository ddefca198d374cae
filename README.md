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

Figures from `.ci/run` on a clean clone of commit 653d972 (2026-12-23), from
build/signoff/downconverter/spec/table.md and build/signoff/if_ppf/spec/table.md. Every chain
row simulates the schematic of every block except the IF filters, which are extracted from
their drawn array (capacitance only). The mismatch rows take four fixed-seed samples at each
corner.

| Row | Limit | Worst | Where | Netlist |
|---|---|---|---|---|
| Image rejection at 32.125, 36.125, 40.125 MHz, every corner, mismatch | at least 40 dB | 55.6 dB | slow_hot sample 4 | schematic, IF filters extracted |
| Image rejection at each IF point, typical, no mismatch | at least 48 dB | 80.5 dB (36.125 MHz) | typical | schematic, IF filters extracted |
| Image rejection, worst IF point, typical (stretch) | at least 55 dB | 80.5 dB | typical | schematic, IF filters extracted |
| Conversion gain, worst IF point | at least -16 dB | -11.5 dB | slow_hot | schematic, IF filters extracted |
| Supply power | at most 10 mW | 7.93 mW | typical | schematic, IF filters extracted |
| Input 1 dB compression point | at least -20 dBm | -6.7 dBm | slow_cold | schematic, IF filters extracted |
| Gate-to-channel voltage of any switch, LO at +10 dBm | at most 1.32 V | 0.68 V | slow_cold | schematic, IF filters extracted |
| Phase margin of the IF bias loop | at least 60 deg | 76.5 deg | fast_cold | schematic, IF filters extracted |
| Noise figure, estimate from .noise (stretch) | at most 22 dB | 19.6 dB | typical | schematic, IF filters extracted |
| Switch conduction, share of the LO period | 22 to 28 % | 24.6 to 26.2 % | every corner | schematic, IF filters extracted |
| IF amplifier pair source-drain voltage | at least 0.25 V | 0.376 V | fast_cold | schematic |
| IF amplifier tail margin above saturation | at least 0.05 V | 0.091 V | slow_cold | schematic |
| IF filter band rejection, four-phase drive | at least 70 dB | 73.0 dB | rc_high (if_ppf), slow_hot | extracted |
| Model gain against the transistors | at most 1 dB | not built | | model |
| Model rejection spread over R x 0.80 to 1.20 | at most 3 dB | not built | | model |

The IF filter array has zero DRC errors and an LVS match of 64 devices and 11 ports. Both
planted faults are caught: one mixer's LO pair swapped reads -0.48 dB at irr_36_typical, and
one filter unit wired to the wrong phase fails LVS. signoff/pending lists what is still open.

## Use

You need ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3.11 with the
packages in requirements.txt, and `signoff`, the sign-off command that this project is
judged by. From a fresh clone, this runs the chain at typical and prints its figures:

```
make chain
```

This draws the IF filter array, runs the tests and both sign-off configurations, as CI
does ({CI_WALL} minutes on 8 cores, with the three planted faults):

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
