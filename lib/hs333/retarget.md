# whr_hs333: retargeted cells

Every cell is drawn once (on hd272) and built on hs333 by `whr.retarget` (`library.build(name, hs333)`); the LVS schematics are derived from the hand CDL (model substitution, re-folded fingers).  Sign-off: `python -m whr.signoff hs333` (Magic drc(full) in tap wraps and the abutment array, kit KLayout deck, netgen).  Compaction: `whr compact`, keeping the sensitive pairs of tests/cases/<kind>_pairs.yaml at least as far apart as on hd272.

| cell | source W (um) | target W (um) | re-folded | Magic DRC | KLayout DRC | LVS | compacted W (um) | saved (um) |
|---|---|---|---|---|---|---|---|---|
| whr__buf_2 | 3.22 (hd272) | 3.36 | - | 0 | 0 | match | - | - |
| whr__cel3_1 | 6.90 (hd272) | 7.20 | - | 0 | 0 | match | 7.20 (no pairs file) | 0.00 |
| whr__clkbuf_4 | 4.14 (hd272) | 4.32 | - | 0 | 0 | match | - | - |
| whr__conb_1 | 1.84 (hd272) | 1.92 | - | 0 | 0 | match | - | - |
| whr__dice_1 | 9.20 (hd272) | 9.60 | - | 0 | 0 | match | 9.60 | 0.00 |
| whr__dlat_1 | 6.44 (hd272) | 6.72 | - | 0 | 0 | match | 6.72 | 0.00 |
| whr__dmr_1 | 11.96 (hd272) | 12.48 | - | 0 | 0 | match | 12.00 | 0.48 |
| whr__fill_1 | 0.46 (hd272) | 0.48 | - | 0 | 0 | empty | - | - |
| whr__fill_2 | 0.92 (hd272) | 0.96 | - | 0 | 0 | empty | - | - |
| whr__fill_4 | 1.84 (hd272) | 1.92 | - | 0 | 0 | empty | - | - |
| whr__hdlat_1 | 12.88 (hd272) | 13.44 | - | 0 | 0 | match | 13.44 | 0.00 |
| whr__inv_1 | 1.38 (hd272) | 1.44 | - | 0 | 0 | match | - | - |
| whr__inv_4 | 2.76 (hd272) | 2.88 | - | 0 | 0 | match | - | - |
| whr__maj3_1 | 4.14 (hd272) | 4.32 | - | 0 | 0 | match | 4.32 (no pairs file) | 0.00 |
| whr__mbl4_shared | 32.20 (hd272) | 33.60 | - | 0 | 0 | match | 30.24 (no pairs file) | 3.36 |
| whr__mbl4_slit | 37.72 (hd272) | 36.48 | - | 0 | 0 | match | 36.00 (no pairs file) | 0.48 |
| whr__tap_1 | 0.46 (hd272) | 0.48 | - | 0 | 0 | empty | - | - |
| whr__tmr_1 | 12.88 (hd272) | 13.44 | - | 0 | 0 | match | 12.48 | 0.96 |
| whr__xor2_1 | 4.14 (hd272) | 4.32 | - | 0 | 0 | match | 4.32 (no pairs file) | 0.00 |

Abutment array: Magic 0, KLayout 0, LVS match.
