cell: whr__hdlat_1
written_by: whr sens (hand CDL cells/whr__hdlat_1.cdl)
cdl_sha256: {ss: ab97c0d49c860438, tt: ab97c0d49c860438}
method: Q wrong 2 ns after a simultaneous strike of each pair / same-well triple of sensitive (off) transistors,
  3 x the largest single-node critical charge; tau_r 5 ps, tau_f 50 ps
corners: [ss, tt]
pairs:
- devices: [MNI, MT5N]
  state: '101010'
  corners: [ss, tt]
- devices: [MNI, MT6N]
  state: '101010'
  corners: [ss, tt]
- devices: [MNI, N6]
  state: '101010'
  corners: [ss, tt]
- devices: [MNI, P5]
  state: '101010'
  corners: [ss, tt]
- devices: [MPI, MT5P]
  state: '010101'
  corners: [ss, tt]
- devices: [MPI, MT6P]
  state: '010101'
  corners: [ss, tt]
- devices: [MPI, N5]
  state: '010101'
  corners: [ss, tt]
- devices: [MPI, P6]
  state: '010101'
  corners: [ss, tt]
- devices: [MT5N, P9b]
  state: '101010'
  corners: [ss, tt]
- devices: [MT5N, PQ]
  state: '101010'
  corners: [ss, tt]
- devices: [MT5P, N9]
  state: '010101'
  corners: [ss, tt]
- devices: [MT5P, NQ]
  state: '010101'
  corners: [ss, tt]
- devices: [MT6N, P9b]
  state: '101010'
  corners: [ss, tt]
- devices: [MT6N, PQ]
  state: '101010'
  corners: [ss, tt]
- devices: [MT6P, N9]
  state: '010101'
  corners: [ss, tt]
- devices: [MT6P, NQ]
  state: '010101'
  corners: [ss, tt]
- devices: [N5, N9]
  state: '010101'
  corners: [ss, tt]
- devices: [N5, NQ]
  state: '010101'
  corners: [ss, tt]
- devices: [N6, P9b]
  state: '101010'
  corners: [ss, tt]
- devices: [N6, PQ]
  state: '101010'
  corners: [ss, tt]
- devices: [N9, P6]
  state: '010101'
  corners: [ss, tt]
- devices: [NQ, P6]
  state: '010101'
  corners: [ss, tt]
- devices: [P5, P9b]
  state: '101010'
  corners: [ss, tt]
- devices: [P5, PQ]
  state: '101010'
  corners: [ss, tt]
triples:
- devices: [MNC, MNI, MT5N]
  state: '101010'
  corners: [ss, tt]
- devices: [MNC, MNI, MT6N]
  state: '101010'
  corners: [ss, tt]
- devices: [MNC, N5, N9]
  state: '010101'
  corners: [ss, tt]
- devices: [MNC, N5, NQ]
  state: '010101'
  corners: [ss, tt]
- devices: [MND, MT2, N5]
  state: '010101'
  corners: [ss, tt]
- devices: [MND, MT2, N9]
  state: '010101'
  corners: [ss, tt]
- devices: [MND, MT2, NQ]
  state: '010101'
  corners: [ss, tt]
- devices: [MND, MT4, N5]
  state: '010101'
  corners: [ss, tt]
- devices: [MND, MT4, N9]
  state: '010101'
  corners: [ss, tt]
- devices: [MND, MT4, NQ]
  state: '010101'
  corners: [ss, tt]
- devices: [MND, N2, N5]
  state: '010101'
  corners: [ss, tt]
- devices: [MND, N2, N9]
  state: '010101'
  corners: [ss, tt]
- devices: [MND, N2, NQ]
  state: '010101'
  corners: [ss, tt]
- devices: [MND, N4, N5]
  state: '010101'
  corners: [ss, tt]
- devices: [MND, N4, N9]
  state: '010101'
  corners: [ss, tt]
- devices: [MND, N4, NQ]
  state: '010101'
  corners: [ss, tt]
- devices: [MND, N5, N9]
  state: '010101'
  corners: [ss, tt]
- devices: [MND, N5, NQ]
  state: '010101'
  corners: [ss, tt]
- devices: [MNI, MT1, MT3]
  state: '101010'
  corners: [ss, tt]
- devices: [MNI, MT1, MT5N]
  state: '101010'
  corners: [ss, tt]
- devices: [MNI, MT1, MT6N]
  state: '101010'
  corners: [ss, tt]
- devices: [MNI, MT1, N3]
  state: '101010'
  corners: [ss, tt]
- devices: [MNI, MT1, N6]
  state: '101010'
  corners: [ss, tt]
- devices: [MNI, MT3, MT5N]
  state: '101010'
  corners: [ss, tt]
- devices: [MNI, MT3, MT6N]
  state: '101010'
  corners: [ss, tt]
- devices: [MNI, MT3, N1]
  state: '101010'
  corners: [ss, tt]
- devices: [MNI, MT3, N6]
  state: '101010'
  corners: [ss, tt]
- devices: [MNI, MT5N, MT6N]
  state: '101010'
  corners: [ss, tt]
- devices: [MNI, MT5N, N1]
  state: '101010'
  corners: [ss, tt]
- devices: [MNI, MT5N, N3]
  state: '101010'
  corners: [ss, tt]
- devices: [MNI, MT5N, N6]
  state: '101010'
  corners: [ss, tt]
- devices: [MNI, MT6N, N1]
  state: '101010'
  corners: [ss, tt]
- devices: [MNI, MT6N, N3]
  state: '101010'
  corners: [ss, tt]
- devices: [MNI, MT6N, N6]
  state: '101010'
  corners: [ss, tt]
- devices: [MNI, N1, N3]
  state: '101010'
  corners: [ss, tt]
- devices: [MNI, N1, N6]
  state: '101010'
  corners: [ss, tt]
- devices: [MNI, N3, N6]
  state: '101010'
  corners: [ss, tt]
- devices: [MPD, P5, P9b]
  state: '101010'
  corners: [ss, tt]
- devices: [MPD, P5, PQ]
  state: '101010'
  corners: [ss, tt]
- devices: [MPI, MT5P, MT6P]
  state: '010101'
  corners: [ss, tt]
- devices: [MPI, MT5P, P1]
  state: '010101'
  corners: [ss, tt]
- devices: [MPI, MT5P, P3]
  state: '010101'
  corners: [ss, tt]
- devices: [MPI, MT5P, P6]
  state: '010101'
  corners: [ss, tt]
- devices: [MPI, MT6P, P1]
  state: '010101'
  corners: [ss, tt]
- devices: [MPI, MT6P, P3]
  state: '010101'
  corners: [ss, tt]
- devices: [MPI, MT6P, P6]
  state: '010101'
  corners: [ss, tt]
- devices: [MPI, P1, P3]
  state: '010101'
  corners: [ss, tt]
- devices: [MPI, P1, P6]
  state: '010101'
  corners: [ss, tt]
- devices: [MPI, P3, P6]
  state: '010101'
  corners: [ss, tt]
- devices: [MT1, MT3, MT5N]
  state: '101010'
  corners: [ss, tt]
- devices: [MT1, MT3, MT6N]
  state: '101010'
  corners: [ss, tt]
- devices: [MT1, MT3, N6]
  state: '101010'
  corners: [ss, tt]
- devices: [MT1, MT5N, N3]
  state: '101010'
  corners: [ss, tt]
- devices: [MT1, MT6N, N3]
  state: '101010'
  corners: [ss, tt]
- devices: [MT1, N3, N6]
  state: '101010'
  corners: [ss, tt]
- devices: [MT2, MT4, N5]
  state: '010101'
  corners: [ss, tt]
- devices: [MT2, MT4, N9]
  state: '010101'
  corners: [ss, tt]
- devices: [MT2, MT4, NQ]
  state: '010101'
  corners: [ss, tt]
- devices: [MT2, N4, N5]
  state: '010101'
  corners: [ss, tt]
- devices: [MT2, N4, N9]
  state: '010101'
  corners: [ss, tt]
- devices: [MT2, N4, NQ]
  state: '010101'
  corners: [ss, tt]
- devices: [MT2, N5, N9]
  state: '010101'
  corners: [ss, tt]
- devices: [MT2, N5, NQ]
  state: '010101'
  corners: [ss, tt]
- devices: [MT3, MT5N, N1]
  state: '101010'
  corners: [ss, tt]
- devices: [MT3, MT6N, N1]
  state: '101010'
  corners: [ss, tt]
- devices: [MT3, N1, N6]
  state: '101010'
  corners: [ss, tt]
- devices: [MT4, N2, N5]
  state: '010101'
  corners: [ss, tt]
- devices: [MT4, N2, N9]
  state: '010101'
  corners: [ss, tt]
- devices: [MT4, N2, NQ]
  state: '010101'
  corners: [ss, tt]
- devices: [MT4, N5, N9]
  state: '010101'
  corners: [ss, tt]
- devices: [MT4, N5, NQ]
  state: '010101'
  corners: [ss, tt]
- devices: [MT5N, N1, N3]
  state: '101010'
  corners: [ss, tt]
- devices: [MT5P, P1, P3]
  state: '010101'
  corners: [ss, tt]
- devices: [MT6N, N1, N3]
  state: '101010'
  corners: [ss, tt]
- devices: [MT6P, P1, P3]
  state: '010101'
  corners: [ss, tt]
- devices: [N1, N3, N6]
  state: '101010'
  corners: [ss, tt]
- devices: [N2, N4, N5]
  state: '010101'
  corners: [ss, tt]
- devices: [N2, N4, N9]
  state: '010101'
  corners: [ss, tt]
- devices: [N2, N4, NQ]
  state: '010101'
  corners: [ss, tt]
- devices: [N2, N5, N9]
  state: '010101'
  corners: [ss, tt]
- devices: [N2, N5, NQ]
  state: '010101'
  corners: [ss, tt]
- devices: [N4, N5, N9]
  state: '010101'
  corners: [ss, tt]
- devices: [N4, N5, NQ]
  state: '010101'
  corners: [ss, tt]
- devices: [N5, N9, NQ]
  state: '010101'
  corners: [ss, tt]
- devices: [P1, P3, P6]
  state: '010101'
  corners: [ss, tt]
- devices: [P2, P4, P5]
  state: '101010'
  corners: [ss, tt]
- devices: [P2, P4, P9b]
  state: '101010'
  corners: [ss, tt]
- devices: [P2, P4, PQ]
  state: '101010'
  corners: [ss, tt]
- devices: [P2, P5, P9b]
  state: '101010'
  corners: [ss, tt]
- devices: [P2, P5, PQ]
  state: '101010'
  corners: [ss, tt]
- devices: [P4, P5, P9b]
  state: '101010'
  corners: [ss, tt]
- devices: [P4, P5, PQ]
  state: '101010'
  corners: [ss, tt]
- devices: [P5, P9b, PQ]
  state: '101010'
  corners: [ss, tt]
