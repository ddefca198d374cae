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

{RESULTS}

## Use

You need ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3.11 with the
packages in requirements.txt, and `signoff`, the sign-off command that this project is
judged by. From a fresh clone, this runs the chain at typical and prints its figures:

```
make chain
```

This draws the IF filter array, runs the tests and both sign-off configurations, as CI
does ({CI_WALL} minutes on 8 cores, with both planted faults):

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

## Layout of the repository

| Path | Contents |
|---|---|
| cells/ | One SPICE subcircuit a block, and the top cell downconverter |
| benches/ | ngspice decks, their post scripts, and the crossing corners (crossings.toml) |
| filigree/ | The FFT tone reader and the ideal polyphase filter solver |
| scripts/ | gm/ID tables from the kit's models, IF filter pole placement and layout, the mismatch split, the LO capacitor skew run |
| signoff/ | The sign-off configurations (the chain, and the drawn IF filter alone), the locked limits and the pending list |
| doc/ | The design review table, the design notes, matching, crossings and the IF filter layout |
| tests/ | pytest tests, with test inputs in tests/cases/ and the planted faults in tests/faults/ |

## Ports

| Port | Function |
|---|---|
| vdd, vss | 1.2 V supply (1.08 to 1.32 V) and ground |
| rfp, rfn | RF input from a 100 ohm differential source, AC coupled on chip |
| lop, lon | LO input from a 100 ohm differential source, +8 dBm nominal, at most +10 dBm |
| outp, outn | Differential IF output into 2 pF in parallel with 10 kohm |
