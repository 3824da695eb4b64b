cell: whr__dice_1
written_by: whr sens (hand CDL cells/whr__dice_1.cdl)
cdl_sha256: {ss: 69ba7eb6755774a1, tt: 69ba7eb6755774a1}
method: Q wrong 2 ns after a simultaneous strike of each pair / same-well triple of sensitive (off) transistors,
  3 x the largest single-node critical charge; tau_r 5 ps, tau_f 50 ps
corners: [ss, tt]
pairs:
- devices: [MND, MT2]
  state: '0101'
  corners: [ss, tt]
- devices: [MND, MT4]
  state: '0101'
  corners: [ss, tt]
- devices: [MND, N2]
  state: '0101'
  corners: [ss, tt]
- devices: [MND, N4]
  state: '0101'
  corners: [ss, tt]
- devices: [MND, P1]
  state: '0101'
  corners: [ss, tt]
- devices: [MND, P3]
  state: '0101'
  corners: [ss, tt]
- devices: [MT1, MT3]
  state: '1010'
  corners: [ss, tt]
- devices: [MT1, N3]
  state: '1010'
  corners: [ss, tt]
- devices: [MT1, P4]
  state: '1010'
  corners: [ss, tt]
- devices: [MT2, MT4]
  state: '0101'
  corners: [ss, tt]
- devices: [MT2, N4]
  state: '0101'
  corners: [ss, tt]
- devices: [MT2, P1]
  state: '0101'
  corners: [ss, tt]
- devices: [MT3, N1]
  state: '1010'
  corners: [ss, tt]
- devices: [MT3, P2]
  state: '1010'
  corners: [ss, tt]
- devices: [MT4, N2]
  state: '0101'
  corners: [ss, tt]
- devices: [MT4, P3]
  state: '0101'
  corners: [ss, tt]
- devices: [N1, N3]
  state: '1010'
  corners: [ss, tt]
- devices: [N1, P4]
  state: '1010'
  corners: [ss, tt]
- devices: [N2, N4]
  state: '0101'
  corners: [ss, tt]
- devices: [N2, P1]
  state: '0101'
  corners: [ss, tt]
- devices: [N3, P2]
  state: '1010'
  corners: [ss, tt]
- devices: [N4, P3]
  state: '0101'
  corners: [ss, tt]
- devices: [P1, P3]
  state: '0101'
  corners: [ss, tt]
- devices: [P2, P4]
  state: '1010'
  corners: [ss, tt]
triples:
- devices: [MND, MT2, MT4]
  state: '0101'
  corners: [ss, tt]
- devices: [MND, MT2, N2]
  state: '0101'
  corners: [ss, tt]
- devices: [MND, MT2, N4]
  state: '0101'
  corners: [ss, tt]
- devices: [MND, MT4, N2]
  state: '0101'
  corners: [ss, tt]
- devices: [MND, MT4, N4]
  state: '0101'
  corners: [ss, tt]
- devices: [MND, N2, N4]
  state: '0101'
  corners: [ss, tt]
- devices: [MNQ, MT1, MT3]
  state: '1010'
  corners: [ss, tt]
- devices: [MNQ, MT1, N3]
  state: '1010'
  corners: [ss, tt]
- devices: [MNQ, MT3, N1]
  state: '1010'
  corners: [ss, tt]
- devices: [MNQ, N1, N3]
  state: '1010'
  corners: [ss, tt]
- devices: [MPD, P2, P4]
  state: '1010'
  corners: [ss, tt]
- devices: [MPQ, P1, P3]
  state: '0101'
  corners: [ss, tt]
- devices: [MT1, MT3, N1]
  state: '1010'
  corners: [ss, tt]
- devices: [MT1, MT3, N3]
  state: '1010'
  corners: [ss, tt]
- devices: [MT1, N1, N3]
  state: '1010'
  corners: [ss, tt]
- devices: [MT2, MT4, N2]
  state: '0101'
  corners: [ss, tt]
- devices: [MT2, MT4, N4]
  state: '0101'
  corners: [ss, tt]
- devices: [MT2, N2, N4]
  state: '0101'
  corners: [ss, tt]
- devices: [MT3, N1, N3]
  state: '1010'
  corners: [ss, tt]
- devices: [MT4, N2, N4]
  state: '0101'
  corners: [ss, tt]
