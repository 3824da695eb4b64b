# whr_hs333

Cells of the **hs333** template.  Views: `whr_hs333.lef`, `whr_hs333.cdl`, `whr_hs333.v` (functional models), `whr_hs333__blackbox.v`, `datasheets/`.
The models' specify paths (rise, fall) and $setuphold limits (setup, hold) in ns from lib/hs333/whr_hs333__tt_025C_1v80.lib at 0.05 ns input slew, 5 fF load (the datasheets' point), bilinear in the tables; constraint tables at 0.05 ns on both pins.
Written by `python -m whr.views hs333`.

## Area against the kit (sky130_fd_sc_hs)

| cell | W (um) | area (um2) | kit cell | kit W (um) | kit area (um2) | ours / kit |
|---|---|---|---|---|---|---|
| [whr__buf_2](datasheets/whr__buf_2.md) | 3.36 | 11.1888 | buf_2 | 2.40 | 7.9920 | 1.400 |
| [whr__cel3_1](datasheets/whr__cel3_1.md) | 7.20 | 23.9760 | cel3_1 (none) | - | - | - |
| [whr__clkbuf_4](datasheets/whr__clkbuf_4.md) | 4.32 | 14.3856 | clkbuf_4 | 2.88 | 9.5904 | 1.500 |
| [whr__conb_1](datasheets/whr__conb_1.md) | 1.92 | 6.3936 | conb_1 | 1.44 | 4.7952 | 1.333 |
| [whr__dice_1](datasheets/whr__dice_1.md) | 9.60 | 63.9360 | dlxtp_1 | 7.68 | 25.5744 | 2.500 |
| [whr__dlat_1](datasheets/whr__dlat_1.md) | 6.72 | 22.3776 | dlxtp_1 | 7.68 | 25.5744 | 0.875 |
| [whr__dmr_1](datasheets/whr__dmr_1.md) | 12.48 | 83.1168 | dlxtp_1 | 7.68 | 25.5744 | 3.250 |
| [whr__fill_1](datasheets/whr__fill_1.md) | 0.48 | 1.5984 | fill_1 | 0.48 | 1.5984 | 1.000 |
| [whr__fill_2](datasheets/whr__fill_2.md) | 0.96 | 3.1968 | fill_2 | 0.96 | 3.1968 | 1.000 |
| [whr__fill_4](datasheets/whr__fill_4.md) | 1.92 | 6.3936 | fill_4 | 1.92 | 6.3936 | 1.000 |
| [whr__hdlat_1](datasheets/whr__hdlat_1.md) | 13.44 | 89.5104 | dlxtp_1 | 7.68 | 25.5744 | 3.500 |
| [whr__inv_1](datasheets/whr__inv_1.md) | 1.44 | 4.7952 | inv_1 | 1.44 | 4.7952 | 1.000 |
| [whr__inv_4](datasheets/whr__inv_4.md) | 2.88 | 9.5904 | inv_4 | 2.40 | 7.9920 | 1.200 |
| [whr__maj3_1](datasheets/whr__maj3_1.md) | 4.32 | 14.3856 | maj3_1 | 3.84 | 12.7872 | 1.125 |
| [whr__mbl4_shared](datasheets/whr__mbl4_shared.md) | 33.60 | 111.8880 | dlxtp_1 | 7.68 | 25.5744 | 4.375 |
| [whr__mbl4_slit](datasheets/whr__mbl4_slit.md) | 36.48 | 121.4784 | dlxtp_1 | 7.68 | 25.5744 | 4.750 |
| [whr__tap_1](datasheets/whr__tap_1.md) | 0.48 | 1.5984 | tap_1 | 0.48 | 1.5984 | 1.000 |
| [whr__tmr_1](datasheets/whr__tmr_1.md) | 13.44 | 89.5104 | dlxtp_1 | 7.68 | 25.5744 | 3.500 |
| [whr__xor2_1](datasheets/whr__xor2_1.md) | 4.32 | 14.3856 | xor2_1 | 3.84 | 12.7872 | 1.125 |
