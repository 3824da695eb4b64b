# Sensitive pairs of the DICE cell, from Table I of the hardened-latch paper (written by
# hand for the retarget/compact/audit tests; `whr sens` writes tests/cases/<kind>_pairs.yaml).
cell: whr__dice_1
written_by: hand (paper Table I)
pairs:
- [P1, P3]
- [N2, N4]
- [P1, N2]
- [P1, N4]
- [P3, N2]
- [P3, N4]
- [P2, P4]
- [N1, N3]
- [P2, N1]
- [P2, N3]
- [P4, N1]
- [P4, N3]
triples: []
