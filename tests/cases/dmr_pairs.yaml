cell: whr__dmr_1
written_by: whr sens (hand CDL cells/whr__dmr_1.cdl)
cdl_sha256: {ss: 5f809a7cb47ae428, tt: 5f809a7cb47ae428}
method: Q wrong 2 ns after a simultaneous strike of each pair / same-well triple of sensitive (off) transistors,
  3 x the largest single-node critical charge; tau_r 5 ps, tau_f 50 ps
corners: [ss, tt]
pairs:
- devices: [MF1N, MF2N]
  state: D=1
  corners: [ss, tt]
- devices: [MF1N, MN2b]
  state: D=1
  corners: [ss, tt]
- devices: [MF1N, MNI]
  state: D=1
  corners: [ss, tt]
- devices: [MF1N, MP2a]
  state: D=1
  corners: [ss, tt]
- devices: [MF1N, MT2N]
  state: D=1
  corners: [ss, tt]
- devices: [MF1N, PB2]
  state: D=1
  corners: [ss, tt]
- devices: [MF1N, PQ]
  state: D=1
  corners: [ss, tt]
- devices: [MF1P, MF2P]
  state: D=0
  corners: [ss, tt]
- devices: [MF1P, MN2a]
  state: D=0
  corners: [ss, tt]
- devices: [MF1P, MP2b]
  state: D=0
  corners: [ss, tt]
- devices: [MF1P, MPI]
  state: D=0
  corners: [ss, tt]
- devices: [MF1P, MT2P]
  state: D=0
  corners: [ss, tt]
- devices: [MF1P, NB]
  state: D=0
  corners: [ss, tt]
- devices: [MF1P, NQ]
  state: D=0
  corners: [ss, tt]
- devices: [MF2N, MN1b]
  state: D=1
  corners: [ss, tt]
- devices: [MF2N, MNI]
  state: D=1
  corners: [ss, tt]
- devices: [MF2N, MP1a]
  state: D=1
  corners: [ss, tt]
- devices: [MF2N, MT1N]
  state: D=1
  corners: [ss, tt]
- devices: [MF2N, PB2]
  state: D=1
  corners: [ss, tt]
- devices: [MF2N, PQ]
  state: D=1
  corners: [ss, tt]
- devices: [MF2P, MN1a]
  state: D=0
  corners: [ss, tt]
- devices: [MF2P, MP1b]
  state: D=0
  corners: [ss, tt]
- devices: [MF2P, MPI]
  state: D=0
  corners: [ss, tt]
- devices: [MF2P, MT1P]
  state: D=0
  corners: [ss, tt]
- devices: [MF2P, NB]
  state: D=0
  corners: [ss, tt]
- devices: [MF2P, NQ]
  state: D=0
  corners: [ss, tt]
- devices: [MN1a, MN2a]
  state: D=0
  corners: [ss, tt]
- devices: [MN1a, MP2b]
  state: D=0
  corners: [ss, tt]
- devices: [MN1a, MPI]
  state: D=0
  corners: [ss, tt]
- devices: [MN1a, MT2P]
  state: D=0
  corners: [ss, tt]
- devices: [MN1a, NB]
  state: D=0
  corners: [ss, tt]
- devices: [MN1a, NQ]
  state: D=0
  corners: [ss, tt]
- devices: [MN1b, MN2b]
  state: D=1
  corners: [ss, tt]
- devices: [MN1b, MNI]
  state: D=1
  corners: [ss, tt]
- devices: [MN1b, MP2a]
  state: D=1
  corners: [ss, tt]
- devices: [MN1b, MT2N]
  state: D=1
  corners: [ss, tt]
- devices: [MN1b, PB2]
  state: D=1
  corners: [ss, tt]
- devices: [MN1b, PQ]
  state: D=1
  corners: [ss, tt]
- devices: [MN2a, MP1b]
  state: D=0
  corners: [ss, tt]
- devices: [MN2a, MPI]
  state: D=0
  corners: [ss, tt]
- devices: [MN2a, MT1P]
  state: D=0
  corners: [ss, tt]
- devices: [MN2a, NB]
  state: D=0
  corners: [ss, tt]
- devices: [MN2a, NQ]
  state: D=0
  corners: [ss, tt]
- devices: [MN2b, MNI]
  state: D=1
  corners: [ss, tt]
- devices: [MN2b, MP1a]
  state: D=1
  corners: [ss, tt]
- devices: [MN2b, MT1N]
  state: D=1
  corners: [ss, tt]
- devices: [MN2b, PB2]
  state: D=1
  corners: [ss, tt]
- devices: [MN2b, PQ]
  state: D=1
  corners: [ss, tt]
- devices: [MNI, MP1a]
  state: D=1
  corners: [ss, tt]
- devices: [MNI, MP2a]
  state: D=1
  corners: [ss, tt]
- devices: [MNI, MT1N]
  state: D=1
  corners: [ss, tt]
- devices: [MNI, MT2N]
  state: D=1
  corners: [ss, tt]
- devices: [MP1a, MP2a]
  state: D=1
  corners: [ss, tt]
- devices: [MP1a, MT2N]
  state: D=1
  corners: [ss, tt]
- devices: [MP1a, PB2]
  state: D=1
  corners: [ss, tt]
- devices: [MP1a, PQ]
  state: D=1
  corners: [ss, tt]
- devices: [MP1b, MP2b]
  state: D=0
  corners: [ss, tt]
- devices: [MP1b, MPI]
  state: D=0
  corners: [ss, tt]
- devices: [MP1b, MT2P]
  state: D=0
  corners: [ss, tt]
- devices: [MP1b, NB]
  state: D=0
  corners: [ss, tt]
- devices: [MP1b, NQ]
  state: D=0
  corners: [ss, tt]
- devices: [MP2a, MT1N]
  state: D=1
  corners: [ss, tt]
- devices: [MP2a, PB2]
  state: D=1
  corners: [ss, tt]
- devices: [MP2a, PQ]
  state: D=1
  corners: [ss, tt]
- devices: [MP2b, MPI]
  state: D=0
  corners: [ss, tt]
- devices: [MP2b, MT1P]
  state: D=0
  corners: [ss, tt]
- devices: [MP2b, NB]
  state: D=0
  corners: [ss, tt]
- devices: [MP2b, NQ]
  state: D=0
  corners: [ss, tt]
- devices: [MPI, MT1P]
  state: D=0
  corners: [ss, tt]
- devices: [MPI, MT2P]
  state: D=0
  corners: [ss, tt]
- devices: [MT1N, MT2N]
  state: D=1
  corners: [ss, tt]
- devices: [MT1N, PB2]
  state: D=1
  corners: [ss, tt]
- devices: [MT1N, PQ]
  state: D=1
  corners: [ss, tt]
- devices: [MT1P, MT2P]
  state: D=0
  corners: [ss, tt]
- devices: [MT1P, NB]
  state: D=0
  corners: [ss, tt]
- devices: [MT1P, NQ]
  state: D=0
  corners: [ss, tt]
- devices: [MT2N, PB2]
  state: D=1
  corners: [ss, tt]
- devices: [MT2N, PQ]
  state: D=1
  corners: [ss, tt]
- devices: [MT2P, NB]
  state: D=0
  corners: [ss, tt]
- devices: [MT2P, NQ]
  state: D=0
  corners: [ss, tt]
triples:
- devices: [MC1N, MF1N, MF2N]
  state: D=1
  corners: [ss, tt]
- devices: [MC1N, MF1N, MN2b]
  state: D=1
  corners: [ss, tt]
- devices: [MC1N, MF1N, MNI]
  state: D=1
  corners: [ss, tt]
- devices: [MC1N, MF1N, MT2N]
  state: D=1
  corners: [ss, tt]
- devices: [MC1N, MF2N, MNI]
  state: D=1
  corners: [ss, tt]
- devices: [MC1N, MF2N, MT1N]
  state: D=1
  corners: [ss, tt]
- devices: [MC1N, MN1a, MN2a]
  state: D=0
  corners: [ss, tt]
- devices: [MC1N, MN1a, NB]
  state: D=0
  corners: [ss, tt]
- devices: [MC1N, MN1a, NQ]
  state: D=0
  corners: [ss, tt]
- devices: [MC1N, MN2a, NB]
  state: D=0
  corners: [ss, tt]
- devices: [MC1N, MN2a, NQ]
  state: D=0
  corners: [ss, tt]
- devices: [MC1N, MN2b, MNI]
  state: D=1
  corners: [ss, tt]
- devices: [MC1N, MN2b, MT1N]
  state: D=1
  corners: [ss, tt]
- devices: [MC1N, MNI, MT1N]
  state: D=1
  corners: [ss, tt]
- devices: [MC1N, MNI, MT2N]
  state: D=1
  corners: [ss, tt]
- devices: [MC1N, MT1N, MT2N]
  state: D=1
  corners: [ss, tt]
- devices: [MC2N, MF1N, MF2N]
  state: D=1
  corners: [ss, tt]
- devices: [MC2N, MF1N, MNI]
  state: D=1
  corners: [ss, tt]
- devices: [MC2N, MF1N, MT2N]
  state: D=1
  corners: [ss, tt]
- devices: [MC2N, MF2N, MN1b]
  state: D=1
  corners: [ss, tt]
- devices: [MC2N, MF2N, MNI]
  state: D=1
  corners: [ss, tt]
- devices: [MC2N, MF2N, MT1N]
  state: D=1
  corners: [ss, tt]
- devices: [MC2N, MN1a, MN2a]
  state: D=0
  corners: [ss, tt]
- devices: [MC2N, MN1a, NB]
  state: D=0
  corners: [ss, tt]
- devices: [MC2N, MN1a, NQ]
  state: D=0
  corners: [ss, tt]
- devices: [MC2N, MN1b, MNI]
  state: D=1
  corners: [ss, tt]
- devices: [MC2N, MN1b, MT2N]
  state: D=1
  corners: [ss, tt]
- devices: [MC2N, MN2a, NB]
  state: D=0
  corners: [ss, tt]
- devices: [MC2N, MN2a, NQ]
  state: D=0
  corners: [ss, tt]
- devices: [MC2N, MNI, MT1N]
  state: D=1
  corners: [ss, tt]
- devices: [MC2N, MNI, MT2N]
  state: D=1
  corners: [ss, tt]
- devices: [MC2N, MT1N, MT2N]
  state: D=1
  corners: [ss, tt]
- devices: [MF1N, MF2N, MN1b]
  state: D=1
  corners: [ss, tt]
- devices: [MF1N, MF2N, MN2b]
  state: D=1
  corners: [ss, tt]
- devices: [MF1N, MF2N, MNI]
  state: D=1
  corners: [ss, tt]
- devices: [MF1N, MF2N, MT1N]
  state: D=1
  corners: [ss, tt]
- devices: [MF1N, MF2N, MT2N]
  state: D=1
  corners: [ss, tt]
- devices: [MF1N, MN1b, MN2b]
  state: D=1
  corners: [ss, tt]
- devices: [MF1N, MN1b, MNI]
  state: D=1
  corners: [ss, tt]
- devices: [MF1N, MN1b, MT2N]
  state: D=1
  corners: [ss, tt]
- devices: [MF1N, MN2b, MNI]
  state: D=1
  corners: [ss, tt]
- devices: [MF1N, MN2b, MT1N]
  state: D=1
  corners: [ss, tt]
- devices: [MF1N, MN2b, MT2N]
  state: D=1
  corners: [ss, tt]
- devices: [MF1N, MNI, MT1N]
  state: D=1
  corners: [ss, tt]
- devices: [MF1N, MNI, MT2N]
  state: D=1
  corners: [ss, tt]
- devices: [MF1N, MT1N, MT2N]
  state: D=1
  corners: [ss, tt]
- devices: [MF1P, MF2P, MP1b]
  state: D=0
  corners: [ss, tt]
- devices: [MF1P, MF2P, MP2b]
  state: D=0
  corners: [ss, tt]
- devices: [MF1P, MF2P, MPI]
  state: D=0
  corners: [ss, tt]
- devices: [MF1P, MF2P, MT1P]
  state: D=0
  corners: [ss, tt]
- devices: [MF1P, MF2P, MT2P]
  state: D=0
  corners: [ss, tt]
- devices: [MF1P, MP1b, MP2b]
  state: D=0
  corners: [ss, tt]
- devices: [MF1P, MP1b, MPI]
  state: D=0
  corners: [ss, tt]
- devices: [MF1P, MP1b, MT2P]
  state: D=0
  corners: [ss, tt]
- devices: [MF1P, MP2b, MPI]
  state: D=0
  corners: [ss, tt]
- devices: [MF1P, MP2b, MT1P]
  state: D=0
  corners: [ss, tt]
- devices: [MF1P, MP2b, MT2P]
  state: D=0
  corners: [ss, tt]
- devices: [MF1P, MPI, MT1P]
  state: D=0
  corners: [ss, tt]
- devices: [MF1P, MPI, MT2P]
  state: D=0
  corners: [ss, tt]
- devices: [MF1P, MT1P, MT2P]
  state: D=0
  corners: [ss, tt]
- devices: [MF2N, MN1b, MN2b]
  state: D=1
  corners: [ss, tt]
- devices: [MF2N, MN1b, MNI]
  state: D=1
  corners: [ss, tt]
- devices: [MF2N, MN1b, MT1N]
  state: D=1
  corners: [ss, tt]
- devices: [MF2N, MN1b, MT2N]
  state: D=1
  corners: [ss, tt]
- devices: [MF2N, MN2b, MNI]
  state: D=1
  corners: [ss, tt]
- devices: [MF2N, MN2b, MT1N]
  state: D=1
  corners: [ss, tt]
- devices: [MF2N, MNI, MT1N]
  state: D=1
  corners: [ss, tt]
- devices: [MF2N, MNI, MT2N]
  state: D=1
  corners: [ss, tt]
- devices: [MF2N, MT1N, MT2N]
  state: D=1
  corners: [ss, tt]
- devices: [MF2P, MP1b, MP2b]
  state: D=0
  corners: [ss, tt]
- devices: [MF2P, MP1b, MPI]
  state: D=0
  corners: [ss, tt]
- devices: [MF2P, MP1b, MT1P]
  state: D=0
  corners: [ss, tt]
- devices: [MF2P, MP1b, MT2P]
  state: D=0
  corners: [ss, tt]
- devices: [MF2P, MP2b, MPI]
  state: D=0
  corners: [ss, tt]
- devices: [MF2P, MP2b, MT1P]
  state: D=0
  corners: [ss, tt]
- devices: [MF2P, MPI, MT1P]
  state: D=0
  corners: [ss, tt]
- devices: [MF2P, MPI, MT2P]
  state: D=0
  corners: [ss, tt]
- devices: [MF2P, MT1P, MT2P]
  state: D=0
  corners: [ss, tt]
- devices: [MN1a, MN2a, NB]
  state: D=0
  corners: [ss, tt]
- devices: [MN1a, MN2a, NQ]
  state: D=0
  corners: [ss, tt]
- devices: [MN1a, NB, NQ]
  state: D=0
  corners: [ss, tt]
- devices: [MN1b, MN2b, MNI]
  state: D=1
  corners: [ss, tt]
- devices: [MN1b, MN2b, MT1N]
  state: D=1
  corners: [ss, tt]
- devices: [MN1b, MN2b, MT2N]
  state: D=1
  corners: [ss, tt]
- devices: [MN1b, MNI, MT1N]
  state: D=1
  corners: [ss, tt]
- devices: [MN1b, MNI, MT2N]
  state: D=1
  corners: [ss, tt]
- devices: [MN1b, MT1N, MT2N]
  state: D=1
  corners: [ss, tt]
- devices: [MN2a, NB, NQ]
  state: D=0
  corners: [ss, tt]
- devices: [MN2b, MNI, MT1N]
  state: D=1
  corners: [ss, tt]
- devices: [MN2b, MNI, MT2N]
  state: D=1
  corners: [ss, tt]
- devices: [MN2b, MT1N, MT2N]
  state: D=1
  corners: [ss, tt]
- devices: [MNI, MT1N, MT2N]
  state: D=1
  corners: [ss, tt]
- devices: [MP1a, MP2a, PB2]
  state: D=1
  corners: [ss, tt]
- devices: [MP1a, MP2a, PQ]
  state: D=1
  corners: [ss, tt]
- devices: [MP1a, PB2, PQ]
  state: D=1
  corners: [ss, tt]
- devices: [MP1b, MP2b, MPI]
  state: D=0
  corners: [ss, tt]
- devices: [MP1b, MP2b, MT1P]
  state: D=0
  corners: [ss, tt]
- devices: [MP1b, MP2b, MT2P]
  state: D=0
  corners: [ss, tt]
- devices: [MP1b, MPI, MT1P]
  state: D=0
  corners: [ss, tt]
- devices: [MP1b, MPI, MT2P]
  state: D=0
  corners: [ss, tt]
- devices: [MP1b, MT1P, MT2P]
  state: D=0
  corners: [ss, tt]
- devices: [MP2a, PB2, PQ]
  state: D=1
  corners: [ss, tt]
- devices: [MP2b, MPI, MT1P]
  state: D=0
  corners: [ss, tt]
- devices: [MP2b, MPI, MT2P]
  state: D=0
  corners: [ss, tt]
- devices: [MP2b, MT1P, MT2P]
  state: D=0
  corners: [ss, tt]
- devices: [MPI, MT1P, MT2P]
  state: D=0
  corners: [ss, tt]
