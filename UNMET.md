# What is not met or not built

The one list of every figure the project has set itself and does not meet yet, and of
every part of the specification not built yet.  No release is cut while this table holds a
row; a target met has none.  Written by `python -m whr.unmet` from the targets
(`targets.yaml`: each once, with the SPEC.md section or file that sets it) and the
project's own measurements: the committed views (`lib/<t>/whr_<t>.lef`, `lib/<t>/*.lib`,
`block/<design>/report_<t>.json`), the kit's files (`whr.kitlib`) and what CI builds under
`build/` (the sign-off GDS for the rail keep-out and the tap gap,
`build/<t>/kit/kitcheck.json`, `build/hs333/compact/`).  CI runs
`python -m whr.unmet --check`: it prints the table as measured and fails, naming the first
stale row, when this file differs.

| figure | target | set in | measured now | measured by |
|---|---|---|---|---|
| whr__buf_2 area / kit buf_2 | <= 1.0 | targets.yaml | hd272 1.750 (8.76 / 5.00 um2), hs333 1.400 (11.19 / 7.99 um2) | `lib/<t>/whr_<t>.lef` SIZE; the kit's Liberty area (`whr.kitlib`) |
| whr__clkbuf_4 area / kit clkbuf_4 | <= 1.0 | targets.yaml | hd272 1.500 (11.26 / 7.51 um2), hs333 1.500 (14.39 / 9.59 um2) | `lib/<t>/whr_<t>.lef` SIZE; the kit's Liberty area (`whr.kitlib`) |
| whr__conb_1 area / kit conb_1 | <= 1.0 | targets.yaml | hd272 1.333 (5.00 / 3.75 um2), hs333 1.333 (6.39 / 4.80 um2) | `lib/<t>/whr_<t>.lef` SIZE; the kit's Liberty area (`whr.kitlib`) |
| whr__inv_4 area / kit inv_4 | <= 1.0 | targets.yaml | hd272 1.200 (7.51 / 6.26 um2), hs333 1.200 (9.59 / 7.99 um2) | `lib/<t>/whr_<t>.lef` SIZE; the kit's Liberty area (`whr.kitlib`) |
| whr__xor2_1 area / kit xor2_1 | <= 1.0 | targets.yaml | hd272 1.286 (11.26 / 8.76 um2), hs333 1.125 (14.39 / 12.79 um2) | `lib/<t>/whr_<t>.lef` SIZE; the kit's Liberty area (`whr.kitlib`) |
| whr__maj3_1 area / kit maj3_1 | <= 1.0 | targets.yaml | hd272 1.125 (11.26 / 10.01 um2), hs333 1.125 (14.39 / 12.79 um2) | `lib/<t>/whr_<t>.lef` SIZE; the kit's Liberty area (`whr.kitlib`) |
| whr__hdlat_1 area / kit dlxtp_1 | <= 2.0 | targets.yaml | hd272 4.667 (70.07 / 15.01 um2), hs333 3.500 (89.51 / 25.57 um2) | `lib/<t>/whr_<t>.lef` SIZE; the kit's Liberty area (`whr.kitlib`) |
| whr__hdlat_1 D->Q / kit dlxtp_1 D->Q, tt_025C_1v80, 0.05 ns / 5 fF, worse edge | <= 1.3 | targets.yaml | hd272 2.838 (fall 0.6659 / 0.2346 ns; rise 0.6531 / 0.3371 ns = 1.938), hs333 3.060 (fall 0.5977 / 0.1953 ns; rise 0.6505 / 0.2387 ns = 2.726) | `lib/<t>/whr_<t>__tt_025C_1v80.lib` (`whr.libread`); the kit's Liberty (`whr.kitlib`) |
| whr__mbl4_shared area / 4 x whr__dlat_1 | <= 0.9 | targets.yaml | hd272 1.250 (87.58 / 70.07 um2), hs333 1.250 (111.89 / 89.51 um2) | `lib/<t>/whr_<t>.lef` SIZE |
| `whr compact` width gain on whr__dice_1, whr__dmr_1, whr__tmr_1, whr__hdlat_1 (hs333, pairs kept) | >= 15 % each | targets.yaml | dice 0.0 %, dmr 3.8 %, tmr 7.1 %, hdlat 0.0 %; dice and hdlat are placed for their pairs and, hdlat, for its joins under the shared rail: no slack left | `whr compact hs333/<cell> --keep tests/cases/<kind>_pairs.yaml` (`build/hs333/compact/<cell>.json`) |
| Liberty corners per template | 7 | targets.yaml | 2 on each template (tt_025C_1v80, ss_100C_1v60); the characteriser's corner table (`whr.corners`): tt_025C_1v80, ss_100C_1v60; the other 5 are not built | `ls lib/<t>/*.lib`; `make corners` (SPEC.md 3: builds the corners of `whr.corners`, then exits 2 naming this row) |
| cells wider than the platform's tap gap (SPEC.md 2.2: 2 d - 1 sites one row high, d - 1 two rows high) | none | SPEC.md 2.2 | hd272: whr__mbl4_shared 70, whr__mbl4_slit 82 sites one row high against 59; hs333: whr__mbl4_shared 70, whr__mbl4_slit 76 sites one row high against 57; the multi-bit latches are four latches side by side; the blocks leave them out | `python -m whr.railcheck <t>` (the sign-off GDS) |
| no cell equal to a kit cell in a KLayout XOR of diff, poly, met1 (`whr.kitcheck`) | none equal | README, CI (kit XOR) | rails-only cells (no diffusion, no poly) equal kit cells on these layers, every template: whr__fill_1 and whr__tap_1 = kit fill_1, tap_1, tapvpwrvgnd_1; whr__fill_2 = kit fill_2, tap_2; whr__fill_4 = kit fill_4; no cell with diffusion or poly equals a kit cell (the check fails if one does); the met1 of a rails-only cell is the row's two rails, which a cell must share to abut: it cannot differ from a kit fill or tap cell on these layers | `python -m whr.kitcheck <t>` (`build/<t>/kit/kitcheck.json`); the `kit XOR` line of the CI summary |
| the blocks' hold at its worst corner (a fast Liberty with the kit's min RC, `rules.openrcx.<pdk>.min.calibre`) | hold slack >= 0 there | block/timing.yaml | not run: 0 of the 2 sign-off corners is a fast Liberty with the min RC (no fast Liberty: the Liberty corners row); hold is checked at tt with the nom RC and ss with the max RC (block/timing.yaml) | `python block/flow.py <t>`; `block/timing.yaml` corners |
