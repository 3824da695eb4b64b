# whr_hd272

Cells of the **hd272** template.  Views: `whr_hd272.lef`, `whr_hd272.cdl`, `whr_hd272.v` (functional models), `whr_hd272__blackbox.v`, `datasheets/`.
The models' specify paths (rise, fall) and $setuphold limits (setup, hold) in ns from lib/hd272/whr_hd272__tt_025C_1v80.lib at 0.05 ns input slew, 5 fF load (the datasheets' point), bilinear in the tables; constraint tables at 0.05 ns on both pins.
Written by `python -m whr.views hd272`.

## Area against the kit (sky130_fd_sc_hd)

| cell | W (um) | area (um2) | kit cell | kit W (um) | kit area (um2) | ours / kit |
|---|---|---|---|---|---|---|
| [whr__buf_2](datasheets/whr__buf_2.md) | 3.22 | 8.7584 | buf_2 | 1.84 | 5.0048 | 1.750 |
| [whr__cel3_1](datasheets/whr__cel3_1.md) | 6.90 | 18.7680 | cel3_1 (none) | - | - | - |
| [whr__clkbuf_4](datasheets/whr__clkbuf_4.md) | 4.14 | 11.2608 | clkbuf_4 | 2.76 | 7.5072 | 1.500 |
| [whr__conb_1](datasheets/whr__conb_1.md) | 1.84 | 5.0048 | conb_1 | 1.38 | 3.7536 | 1.333 |
| [whr__dice_1](datasheets/whr__dice_1.md) | 9.20 | 50.0480 | dlxtp_1 | 5.52 | 15.0144 | 3.333 |
| [whr__dlat_1](datasheets/whr__dlat_1.md) | 6.44 | 17.5168 | dlxtp_1 | 5.52 | 15.0144 | 1.167 |
| [whr__dmr_1](datasheets/whr__dmr_1.md) | 11.96 | 65.0624 | dlxtp_1 | 5.52 | 15.0144 | 4.333 |
| [whr__fill_1](datasheets/whr__fill_1.md) | 0.46 | 1.2512 | fill_1 | 0.46 | 1.2512 | 1.000 |
| [whr__fill_2](datasheets/whr__fill_2.md) | 0.92 | 2.5024 | fill_2 | 0.92 | 2.5024 | 1.000 |
| [whr__fill_4](datasheets/whr__fill_4.md) | 1.84 | 5.0048 | fill_4 | 1.84 | 5.0048 | 1.000 |
| [whr__hdlat_1](datasheets/whr__hdlat_1.md) | 12.88 | 70.0672 | dlxtp_1 | 5.52 | 15.0144 | 4.667 |
| [whr__inv_1](datasheets/whr__inv_1.md) | 1.38 | 3.7536 | inv_1 | 1.38 | 3.7536 | 1.000 |
| [whr__inv_4](datasheets/whr__inv_4.md) | 2.76 | 7.5072 | inv_4 | 2.30 | 6.2560 | 1.200 |
| [whr__maj3_1](datasheets/whr__maj3_1.md) | 4.14 | 11.2608 | maj3_1 | 3.68 | 10.0096 | 1.125 |
| [whr__mbl4_shared](datasheets/whr__mbl4_shared.md) | 32.20 | 87.5840 | dlxtp_1 | 5.52 | 15.0144 | 5.833 |
| [whr__mbl4_slit](datasheets/whr__mbl4_slit.md) | 37.72 | 102.5984 | dlxtp_1 | 5.52 | 15.0144 | 6.833 |
| [whr__tap_1](datasheets/whr__tap_1.md) | 0.46 | 1.2512 | tap_1 | 0.46 | 1.2512 | 1.000 |
| [whr__tmr_1](datasheets/whr__tmr_1.md) | 12.88 | 70.0672 | dlxtp_1 | 5.52 | 15.0144 | 4.667 |
| [whr__xor2_1](datasheets/whr__xor2_1.md) | 4.14 | 11.2608 | xor2_1 | 3.22 | 8.7584 | 1.286 |
