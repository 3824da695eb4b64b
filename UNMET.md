# What is not met or not built

The one list of every figure the project has set itself and does not meet yet, and of
every part of the specification not built yet.  `.ci/run` prints it.  No release is cut
while this table holds a row.  The "measured now" column was read from the committed views
(`lib/<t>/datasheets/`, `lib/hs333/area.md`, `lib/<t>/*.lib`) and, for the rail keep-out
(SPEC.md 2.1, met by every cell: no row) and the tap gap, from the sign-off GDS
(`tests/test_railcheck.py` fails when the cells it measures are not the ones listed);
recomputing every row in CI is still to come.

| figure | target | measured now | measured by |
|---|---|---|---|
| whr__buf_2 area / kit buf_2 | <= 1.0 | hd272 1.75 (3.22 / 1.84 um), hs333 1.40 | `python -m whr.area hs333`; datasheets (kit line) |
| whr__clkbuf_4 area / kit clkbuf_4 | <= 1.0 | hd272 1.50 (4.14 / 2.76 um), hs333 1.50 | same |
| whr__conb_1 area / kit conb_1 | <= 1.0 | hd272 1.33 (1.84 / 1.38 um), hs333 1.33 | same |
| whr__inv_4 area / kit inv_4 | <= 1.0 | hd272 1.20 (2.76 / 2.30 um), hs333 1.20 | same |
| whr__xor2_1 area / kit xor2_1 | <= 1.0 | hd272 1.29 (4.14 / 3.22 um), hs333 1.125 | same |
| whr__maj3_1 area / kit maj3_1 | <= 1.0 | hd272 1.125 (4.14 / 3.68 um), hs333 1.125 | same |
| whr__hdlat_1 area / kit dlxtp_1 | <= 2.0 | hd272 4.67 (70.07 / 15.01 um2), hs333 3.50 (89.51 / 25.57) | same |
| whr__hdlat_1 D->Q / kit dlxtp_1 D->Q, tt_025C_1v80, 0.05 ns / 5 fF, worse edge | <= 1.3 | hd272 2.84 (fall 0.6659 / 0.2346 ns; rise 1.94), hs333 3.06 (fall 0.5977 / 0.1953; rise 2.73) | `python -m whr.views <t>` (datasheet timing table) |
| whr__mbl4_shared area / 4 x whr__dlat_1 | <= 0.9 | 1.25 on both (hd272 87.58 / 70.07 um2) | `python -m whr.area hs333`; datasheets |
| `whr compact` width gain on whr__dice_1, dmr_1, tmr_1, hdlat_1 (hs333, pairs kept) | >= 15 % each | dice 0 %, dmr 3.8 %, tmr 7.1 %, hdlat 0 % (dice and hdlat are placed for their pairs and, hdlat, for its joins under the shared rail: no slack left) | `python -m whr.area hs333` (compaction gain column) |
| Liberty corners per template | 7 | 2 (tt_025C_1v80, ss_100C_1v60) | `ls lib/<t>/*.lib` |
| cells wider than the platform's tap gap (SPEC.md 2.2: 2 d - 1 sites one row high, d - 1 two rows high) | none | hd272: whr__mbl4_shared whr__mbl4_slit; hs333: whr__mbl4_shared whr__mbl4_slit (70 and 76-82 sites one row high, four latches side by side, against 59 / 57: the blocks leave them out) | `python -m whr.railcheck <t>` |
| the blocks' hold at its worst corner (a fast Liberty with the kit's min RC, `rules.openrcx.<pdk>.min.calibre`) | hold slack >= 0 there | not run: no fast Liberty (the Liberty corners row); hold is checked at tt with the nominal RC and at ss with the maximum (block/timing.yaml) | `python block/flow.py <t>` |
