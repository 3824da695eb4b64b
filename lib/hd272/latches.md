# Latches in hd272

<!-- cost: begin (whr.latchtable) -->
## Cost (tt, 25 C, 1.80 V; D->Q transparent, 0.05 ns slew, 5 fF load)

| latch | transistors | area um^2 | rows | D->Q rise / fall ns | energy fJ/transition | leakage nW |
|---|---|---|---|---|---|---|
| whr__dice_1 | 16 | 45.04 | 2 | 0.3416 / 0.2564 | 53.89 | 0.0080 |
| whr__dlat_1 | 12 | 17.52 | 1 | 0.2205 / 0.1984 | 16.08 | 0.0075 |
| kit dlxtp_1 | 18 | 15.01 | 1 | 0.3371 / 0.2346 | 20.28 | 0.0079 |

Ratios to our plain latch (whr__dlat_1), and the paper's Table III (65 nm, 1.0 V) as
ratios to its DICE row (it has no plain-latch row):

| latch | ours: transistors / dlat | area / dlat | D->Q / dlat | paper: transistors / DICE | D->Q / DICE |
|---|---|---|---|---|---|
| whr__dice_1 | 1.33 | 2.57 | 1.55 | 1.00 | 1.00 |
| whr__dlat_1 | 1.00 | 1.00 | 1.00 | - | - |
| (paper only) DMR | - | - | - | 1.20 | 0.95 |
| (paper only) TMR | - | - | - | 1.90 | 0.97 |
| (paper only) double DICE | - | - | - | 1.90 | 1.03 |
| (paper only) proposed (hdlat) | - | - | - | 1.60 | 1.13 |

Missing rows: a latch whose layout does not yet route (see the issue notes) has no
model, no Liberty and no row here.
<!-- cost: end -->
