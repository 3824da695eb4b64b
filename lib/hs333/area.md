# whr_hs333: area against the source and the kit

Written by `python -m whr.area hs333` from the built cells (`library.build`, retargeted by `whr.retarget`), the kit's sky130_fd_sc_hs cells (area from its `sky130_fd_sc_hs__tt_025C_1v80.lib`, width from its LEF; kit cell = the source's `KIT` name, else our name without `whr__`) and `whr compact` (keeping the sensitive pairs of `tests/cases/<kind>_pairs.yaml` where it exists).  Area = width x cell height (hs333 row 3.33 um; a double-height cell two rows).  Compaction gain = width `whr compact` takes off the retargeted cell (hand-routed cells: columns fixed in code, `-`).

| cell | source W (um) | source area (um2) | hs333 W (um) | hs333 area (um2) | hs333 / source | kit cell | kit W (um) | kit area (um2) | hs333 / kit | compacted W (um) | compaction gain (um) | compacted / kit |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| whr__buf_2 | 3.22 (hd272) | 8.7584 | 3.36 | 11.1888 | 1.277 | buf_2 | 2.40 | 7.9920 | 1.400 | - | - | - |
| whr__cel3_1 | 6.90 (hd272) | 18.7680 | 7.20 | 23.9760 | 1.277 | cel3_1 (not in the kit) | - | - | - | 7.20 | 0.00 (no pairs file) | - |
| whr__clkbuf_4 | 4.14 (hd272) | 11.2608 | 4.32 | 14.3856 | 1.277 | clkbuf_4 | 2.88 | 9.5904 | 1.500 | - | - | - |
| whr__conb_1 | 1.84 (hd272) | 5.0048 | 1.92 | 6.3936 | 1.277 | conb_1 | 1.44 | 4.7952 | 1.333 | - | - | - |
| whr__dice_1 | 9.20 (hd272) | 50.0480 | 9.60 | 63.9360 | 1.277 | dlxtp_1 | 7.68 | 25.5744 | 2.500 | 9.60 | 0.00 | 2.500 |
| whr__dlat_1 | 6.44 (hd272) | 17.5168 | 6.72 | 22.3776 | 1.277 | dlxtp_1 | 7.68 | 25.5744 | 0.875 | 6.72 | 0.00 | 0.875 |
| whr__dmr_1 | 11.96 (hd272) | 65.0624 | 12.48 | 83.1168 | 1.277 | dlxtp_1 | 7.68 | 25.5744 | 3.250 | 12.00 | 0.48 | 3.125 |
| whr__fill_1 | 0.46 (hd272) | 1.2512 | 0.48 | 1.5984 | 1.277 | fill_1 | 0.48 | 1.5984 | 1.000 | - | - | - |
| whr__fill_2 | 0.92 (hd272) | 2.5024 | 0.96 | 3.1968 | 1.277 | fill_2 | 0.96 | 3.1968 | 1.000 | - | - | - |
| whr__fill_4 | 1.84 (hd272) | 5.0048 | 1.92 | 6.3936 | 1.277 | fill_4 | 1.92 | 6.3936 | 1.000 | - | - | - |
| whr__hdlat_1 | 12.88 (hd272) | 70.0672 | 13.44 | 89.5104 | 1.277 | dlxtp_1 | 7.68 | 25.5744 | 3.500 | 13.44 | 0.00 | 3.500 |
| whr__inv_1 | 1.38 (hd272) | 3.7536 | 1.44 | 4.7952 | 1.277 | inv_1 | 1.44 | 4.7952 | 1.000 | - | - | - |
| whr__inv_4 | 2.76 (hd272) | 7.5072 | 2.88 | 9.5904 | 1.277 | inv_4 | 2.40 | 7.9920 | 1.200 | - | - | - |
| whr__maj3_1 | 4.14 (hd272) | 11.2608 | 4.32 | 14.3856 | 1.277 | maj3_1 | 3.84 | 12.7872 | 1.125 | 4.32 | 0.00 (no pairs file) | 1.125 |
| whr__mbl4_shared | 32.20 (hd272) | 87.5840 | 33.60 | 111.8880 | 1.277 | dlxtp_1 | 7.68 | 25.5744 | 4.375 | 30.24 | 3.36 (no pairs file) | 3.938 |
| whr__mbl4_slit | 37.72 (hd272) | 102.5984 | 36.48 | 121.4784 | 1.184 | dlxtp_1 | 7.68 | 25.5744 | 4.750 | 36.00 | 0.48 (no pairs file) | 4.688 |
| whr__tap_1 | 0.46 (hd272) | 1.2512 | 0.48 | 1.5984 | 1.277 | tap_1 | 0.48 | 1.5984 | 1.000 | - | - | - |
| whr__tmr_1 | 12.88 (hd272) | 70.0672 | 13.44 | 89.5104 | 1.277 | dlxtp_1 | 7.68 | 25.5744 | 3.500 | 12.48 | 0.96 | 3.250 |
| whr__xor2_1 | 4.14 (hd272) | 11.2608 | 4.32 | 14.3856 | 1.277 | xor2_1 | 3.84 | 12.7872 | 1.125 | 4.32 | 0.00 (no pairs file) | 1.125 |

Cells with a kit cell, summed: source 531.7600 um2, hs333 669.7296 um2 (2.652 x kit), compacted 647.3520 um2 (2.563 x kit), kit 252.5472 um2 (a kit cell listed twice counts twice).
