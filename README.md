# wholerow-retarget

```sh
make lib TEMPLATE=hd272     # install (venv from pyproject.toml), build every cell, sign off, write lib/hd272/
make test                   # sign-off of every template + pytest (what .ci/run calls)
```

Soft-error-hardened SKY130 latches and their standard-cell library, drawn once as Python
sources on **hd272** (2.72 um rows that abut `sky130_fd_sc_hd`) and moved by the `whr`
tool onto **hs333** (3.33 um rows in the style of `sky130_fd_sc_hs`).

Needs only what the image ships: Magic, netgen, KLayout, ngspice and the kit in
`$PDK_ROOT` (`sky130A`); `make` creates `.venv` with the pinned Python packages.

## Layout of the repository

| folder | what |
|---|---|
| `src/whr/` | the package: `template.py` (row templates on laygo2 grids), `rules.py` (rule table), `devices.py` (our MOS template, row furniture), `route.py` (li1/met1/contacts on the grids), `layout.py` (cell model), `gds.py` (gdstk writer), `contexts.py` (tap wraps, abutment array), `signoff.py` (Magic DRC/extract/LEF, netgen LVS, KLayout deck), `lib.py` (committed views), `damage.py` (must-fail copies), `cli.py` |
| `templates/` | `hd272.yaml` (and later `hs333.yaml`): site, rails, grids, vertical plan, each number with its kit rule or fact |
| `rules/` | `sky130.yaml` rule table (kit rule names), `layers.yaml` GDS layer map |
| `cells/` | one source per cell `whr__<name>_<drive>.py` (`build(template) -> Cell`) and its hand CDL |
| `lib/<template>/` | committed LEF and collected CDL |
| `tests/` | pytest; `tests/cases/` our inputs, `tests/fixtures/` third-party inputs |
| `build/` | everything generated (GDS, .mag, extraction, reports); git-ignored |

## Commands

    whr build [cells...] --template hd272     # GDS (gdstk) + .mag (Magic) into build/hd272/
    python -m whr.signoff hd272               # the sign-off harness; table + build/hd272/signoff/signoff.json
    whr retarget | compact | sens | audit     # the hs333 issues fill these

## The sign-off harness (issue #2)

For every cell of a template, one GDS holds the cell between two `whr__tap_1` cells
(`<cell>__wrap`) and an abutment array (three rows sharing rails, two of them flipped,
every second cell of row 0 mirrored in X, taps inserted every 12 um).  Then one Magic run
does `drc(full)` on each wrap and the array, extracts every cell and context and writes the
LEF; one netgen run compares each against the hand CDL (pass only if the `.out` file says
`Circuits match uniquely` and has no property errors); one KLayout run of the kit's
`sky130A_mr.drc` with `feol`, `beol` and `offgrid` on checks the whole GDS (a report with
fewer than 100 rule categories is an error: the deck would have checked nothing).

Cells without devices (tap, fill) give netgen nothing to compare ("empty"); their
connectivity (taps tie VPB to VPWR and VNB to VGND) is proved by the array LVS, whose
schematic is written from the placement list.

Must-fail tests (`tests/test_signoff.py`): a copy of `whr__inv_1` whose VPWR met1 rail is
cut with a 0.10 um gap gives `met1.2` in Magic and `m1.2` in KLayout; a CDL with MN0 at
W=0.55 instead of 0.65 fails LVS with property errors.

Device names survive into the extraction: each device's first gate carries a poly label
`<name>^` (a Magic gate attribute), so the extracted netlist has `XMN0`, `XMP0`, ... .
