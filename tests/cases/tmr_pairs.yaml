cell: whr__tmr_1
written_by: whr sens (hand CDL cells/whr__tmr_1.cdl)
cdl_sha256: {ss: a28ac8a037f5f057, tt: a28ac8a037f5f057}
method: Q wrong 2 ns after a simultaneous strike of each pair / same-well triple of sensitive (off) transistors,
  3 x the largest single-node critical charge; tau_r 5 ps, tau_f 50 ps
corners: [ss, tt]
pairs:
- devices: [MF1N, MF2N]
  state: D=1
  corners: [ss, tt]
- devices: [MF1N, MF3N]
  state: D=1
  corners: [ss, tt]
- devices: [MF1N, MN2b]
  state: D=1
  corners: [ss, tt]
- devices: [MF1N, MN3b]
  state: D=1
  corners: [ss, tt]
- devices: [MF1N, MP2a]
  state: D=1
  corners: [ss, tt]
- devices: [MF1N, MP3a]
  state: D=1
  corners: [ss, tt]
- devices: [MF1N, MT2N]
  state: D=1
  corners: [ss, tt]
- devices: [MF1N, MT3N]
  state: D=1
  corners: [ss, tt]
- devices: [MF1P, MF2P]
  state: D=0
  corners: [ss, tt]
- devices: [MF1P, MF3P]
  state: D=0
  corners: [ss, tt]
- devices: [MF1P, MN2a]
  state: D=0
  corners: [ss, tt]
- devices: [MF1P, MN3a]
  state: D=0
  corners: [ss, tt]
- devices: [MF1P, MP2b]
  state: D=0
  corners: [ss, tt]
- devices: [MF1P, MP3b]
  state: D=0
  corners: [ss, tt]
- devices: [MF1P, MT2P]
  state: D=0
  corners: [ss, tt]
- devices: [MF1P, MT3P]
  state: D=0
  corners: [ss, tt]
- devices: [MF2N, MF3N]
  state: D=1
  corners: [ss, tt]
- devices: [MF2N, MN1b]
  state: D=1
  corners: [ss, tt]
- devices: [MF2N, MN3b]
  state: D=1
  corners: [ss, tt]
- devices: [MF2N, MP1a]
  state: D=1
  corners: [ss, tt]
- devices: [MF2N, MP3a]
  state: D=1
  corners: [ss, tt]
- devices: [MF2N, MT1N]
  state: D=1
  corners: [ss, tt]
- devices: [MF2N, MT3N]
  state: D=1
  corners: [ss, tt]
- devices: [MF2P, MF3P]
  state: D=0
  corners: [ss, tt]
- devices: [MF2P, MN1a]
  state: D=0
  corners: [ss, tt]
- devices: [MF2P, MN3a]
  state: D=0
  corners: [ss, tt]
- devices: [MF2P, MP1b]
  state: D=0
  corners: [ss, tt]
- devices: [MF2P, MP3b]
  state: D=0
  corners: [ss, tt]
- devices: [MF2P, MT1P]
  state: D=0
  corners: [ss, tt]
- devices: [MF2P, MT3P]
  state: D=0
  corners: [ss, tt]
- devices: [MF3N, MN1b]
  state: D=1
  corners: [ss, tt]
- devices: [MF3N, MN2b]
  state: D=1
  corners: [ss, tt]
- devices: [MF3N, MP1a]
  state: D=1
  corners: [ss, tt]
- devices: [MF3N, MP2a]
  state: D=1
  corners: [ss, tt]
- devices: [MF3N, MT1N]
  state: D=1
  corners: [ss, tt]
- devices: [MF3N, MT2N]
  state: D=1
  corners: [ss, tt]
- devices: [MF3P, MN1a]
  state: D=0
  corners: [ss, tt]
- devices: [MF3P, MN2a]
  state: D=0
  corners: [ss, tt]
- devices: [MF3P, MP1b]
  state: D=0
  corners: [ss, tt]
- devices: [MF3P, MP2b]
  state: D=0
  corners: [ss, tt]
- devices: [MF3P, MT1P]
  state: D=0
  corners: [ss, tt]
- devices: [MF3P, MT2P]
  state: D=0
  corners: [ss, tt]
- devices: [MN1a, MN2a]
  state: D=0
  corners: [ss, tt]
- devices: [MN1a, MN3a]
  state: D=0
  corners: [ss, tt]
- devices: [MN1a, MP2b]
  state: D=0
  corners: [ss, tt]
- devices: [MN1a, MP3b]
  state: D=0
  corners: [ss, tt]
- devices: [MN1a, MT2P]
  state: D=0
  corners: [ss, tt]
- devices: [MN1a, MT3P]
  state: D=0
  corners: [ss, tt]
- devices: [MN1b, MN2b]
  state: D=1
  corners: [ss, tt]
- devices: [MN1b, MN3b]
  state: D=1
  corners: [ss, tt]
- devices: [MN1b, MP2a]
  state: D=1
  corners: [ss, tt]
- devices: [MN1b, MP3a]
  state: D=1
  corners: [ss, tt]
- devices: [MN1b, MT2N]
  state: D=1
  corners: [ss, tt]
- devices: [MN1b, MT3N]
  state: D=1
  corners: [ss, tt]
- devices: [MN2a, MN3a]
  state: D=0
  corners: [ss, tt]
- devices: [MN2a, MP1b]
  state: D=0
  corners: [ss, tt]
- devices: [MN2a, MP3b]
  state: D=0
  corners: [ss, tt]
- devices: [MN2a, MT1P]
  state: D=0
  corners: [ss, tt]
- devices: [MN2a, MT3P]
  state: D=0
  corners: [ss, tt]
- devices: [MN2b, MN3b]
  state: D=1
  corners: [ss, tt]
- devices: [MN2b, MP1a]
  state: D=1
  corners: [ss, tt]
- devices: [MN2b, MP3a]
  state: D=1
  corners: [ss, tt]
- devices: [MN2b, MT1N]
  state: D=1
  corners: [ss, tt]
- devices: [MN2b, MT3N]
  state: D=1
  corners: [ss, tt]
- devices: [MN3a, MP1b]
  state: D=0
  corners: [ss, tt]
- devices: [MN3a, MP2b]
  state: D=0
  corners: [ss, tt]
- devices: [MN3a, MT1P]
  state: D=0
  corners: [ss, tt]
- devices: [MN3a, MT2P]
  state: D=0
  corners: [ss, tt]
- devices: [MN3b, MP1a]
  state: D=1
  corners: [ss, tt]
- devices: [MN3b, MP2a]
  state: D=1
  corners: [ss, tt]
- devices: [MN3b, MT1N]
  state: D=1
  corners: [ss, tt]
- devices: [MN3b, MT2N]
  state: D=1
  corners: [ss, tt]
- devices: [MP1a, MP2a]
  state: D=1
  corners: [ss, tt]
- devices: [MP1a, MP3a]
  state: D=1
  corners: [ss, tt]
- devices: [MP1a, MT2N]
  state: D=1
  corners: [ss, tt]
- devices: [MP1a, MT3N]
  state: D=1
  corners: [ss, tt]
- devices: [MP1b, MP2b]
  state: D=0
  corners: [ss, tt]
- devices: [MP1b, MP3b]
  state: D=0
  corners: [ss, tt]
- devices: [MP1b, MT2P]
  state: D=0
  corners: [ss, tt]
- devices: [MP1b, MT3P]
  state: D=0
  corners: [ss, tt]
- devices: [MP2a, MP3a]
  state: D=1
  corners: [ss, tt]
- devices: [MP2a, MT1N]
  state: D=1
  corners: [ss, tt]
- devices: [MP2a, MT3N]
  state: D=1
  corners: [ss, tt]
- devices: [MP2b, MP3b]
  state: D=0
  corners: [ss, tt]
- devices: [MP2b, MT1P]
  state: D=0
  corners: [ss, tt]
- devices: [MP2b, MT3P]
  state: D=0
  corners: [ss, tt]
- devices: [MP3a, MT1N]
  state: D=1
  corners: [ss, tt]
- devices: [MP3a, MT2N]
  state: D=1
  corners: [ss, tt]
- devices: [MP3b, MT1P]
  state: D=0
  corners: [ss, tt]
- devices: [MP3b, MT2P]
  state: D=0
  corners: [ss, tt]
- devices: [MT1N, MT2N]
  state: D=1
  corners: [ss, tt]
- devices: [MT1N, MT3N]
  state: D=1
  corners: [ss, tt]
- devices: [MT1P, MT2P]
  state: D=0
  corners: [ss, tt]
- devices: [MT1P, MT3P]
  state: D=0
  corners: [ss, tt]
- devices: [MT2N, MT3N]
  state: D=1
  corners: [ss, tt]
- devices: [MT2P, MT3P]
  state: D=0
  corners: [ss, tt]
triples:
- devices: [MC1N, MF1N, MF2N]
  state: D=1
  corners: [ss, tt]
- devices: [MC1N, MF1N, MF3N]
  state: D=1
  corners: [ss, tt]
- devices: [MC1N, MF1N, MN2b]
  state: D=1
  corners: [ss, tt]
- devices: [MC1N, MF1N, MN3b]
  state: D=1
  corners: [ss, tt]
- devices: [MC1N, MF1N, MT2N]
  state: D=1
  corners: [ss, tt]
- devices: [MC1N, MF1N, MT3N]
  state: D=1
  corners: [ss, tt]
- devices: [MC1N, MF2N, MF3N]
  state: D=1
  corners: [ss, tt]
- devices: [MC1N, MF2N, MN3b]
  state: D=1
  corners: [ss, tt]
- devices: [MC1N, MF2N, MT1N]
  state: D=1
  corners: [ss, tt]
- devices: [MC1N, MF2N, MT3N]
  state: D=1
  corners: [ss, tt]
- devices: [MC1N, MF3N, MN2b]
  state: D=1
  corners: [ss, tt]
- devices: [MC1N, MF3N, MT1N]
  state: D=1
  corners: [ss, tt]
- devices: [MC1N, MF3N, MT2N]
  state: D=1
  corners: [ss, tt]
- devices: [MC1N, MN1a, MN2a]
  state: D=0
  corners: [ss, tt]
- devices: [MC1N, MN1a, MN3a]
  state: D=0
  corners: [ss, tt]
- devices: [MC1N, MN2a, MN3a]
  state: D=0
  corners: [ss, tt]
- devices: [MC1N, MN2b, MN3b]
  state: D=1
  corners: [ss, tt]
- devices: [MC1N, MN2b, MT1N]
  state: D=1
  corners: [ss, tt]
- devices: [MC1N, MN2b, MT3N]
  state: D=1
  corners: [ss, tt]
- devices: [MC1N, MN3b, MT1N]
  state: D=1
  corners: [ss, tt]
- devices: [MC1N, MN3b, MT2N]
  state: D=1
  corners: [ss, tt]
- devices: [MC1N, MT1N, MT2N]
  state: D=1
  corners: [ss, tt]
- devices: [MC1N, MT1N, MT3N]
  state: D=1
  corners: [ss, tt]
- devices: [MC1N, MT2N, MT3N]
  state: D=1
  corners: [ss, tt]
- devices: [MC2N, MF1N, MF2N]
  state: D=1
  corners: [ss, tt]
- devices: [MC2N, MF1N, MF3N]
  state: D=1
  corners: [ss, tt]
- devices: [MC2N, MF1N, MN3b]
  state: D=1
  corners: [ss, tt]
- devices: [MC2N, MF1N, MT2N]
  state: D=1
  corners: [ss, tt]
- devices: [MC2N, MF1N, MT3N]
  state: D=1
  corners: [ss, tt]
- devices: [MC2N, MF2N, MF3N]
  state: D=1
  corners: [ss, tt]
- devices: [MC2N, MF2N, MN1b]
  state: D=1
  corners: [ss, tt]
- devices: [MC2N, MF2N, MN3b]
  state: D=1
  corners: [ss, tt]
- devices: [MC2N, MF2N, MT1N]
  state: D=1
  corners: [ss, tt]
- devices: [MC2N, MF2N, MT3N]
  state: D=1
  corners: [ss, tt]
- devices: [MC2N, MF3N, MN1b]
  state: D=1
  corners: [ss, tt]
- devices: [MC2N, MF3N, MT1N]
  state: D=1
  corners: [ss, tt]
- devices: [MC2N, MF3N, MT2N]
  state: D=1
  corners: [ss, tt]
- devices: [MC2N, MN1a, MN2a]
  state: D=0
  corners: [ss, tt]
- devices: [MC2N, MN1a, MN3a]
  state: D=0
  corners: [ss, tt]
- devices: [MC2N, MN1b, MN3b]
  state: D=1
  corners: [ss, tt]
- devices: [MC2N, MN1b, MT2N]
  state: D=1
  corners: [ss, tt]
- devices: [MC2N, MN1b, MT3N]
  state: D=1
  corners: [ss, tt]
- devices: [MC2N, MN2a, MN3a]
  state: D=0
  corners: [ss, tt]
- devices: [MC2N, MN3b, MT1N]
  state: D=1
  corners: [ss, tt]
- devices: [MC2N, MN3b, MT2N]
  state: D=1
  corners: [ss, tt]
- devices: [MC2N, MT1N, MT2N]
  state: D=1
  corners: [ss, tt]
- devices: [MC2N, MT1N, MT3N]
  state: D=1
  corners: [ss, tt]
- devices: [MC2N, MT2N, MT3N]
  state: D=1
  corners: [ss, tt]
- devices: [MC3N, MF1N, MF2N]
  state: D=1
  corners: [ss, tt]
- devices: [MC3N, MF1N, MF3N]
  state: D=1
  corners: [ss, tt]
- devices: [MC3N, MF1N, MN2b]
  state: D=1
  corners: [ss, tt]
- devices: [MC3N, MF1N, MT2N]
  state: D=1
  corners: [ss, tt]
- devices: [MC3N, MF1N, MT3N]
  state: D=1
  corners: [ss, tt]
- devices: [MC3N, MF2N, MF3N]
  state: D=1
  corners: [ss, tt]
- devices: [MC3N, MF2N, MN1b]
  state: D=1
  corners: [ss, tt]
- devices: [MC3N, MF2N, MT1N]
  state: D=1
  corners: [ss, tt]
- devices: [MC3N, MF2N, MT3N]
  state: D=1
  corners: [ss, tt]
- devices: [MC3N, MF3N, MN1b]
  state: D=1
  corners: [ss, tt]
- devices: [MC3N, MF3N, MN2b]
  state: D=1
  corners: [ss, tt]
- devices: [MC3N, MF3N, MT1N]
  state: D=1
  corners: [ss, tt]
- devices: [MC3N, MF3N, MT2N]
  state: D=1
  corners: [ss, tt]
- devices: [MC3N, MN1a, MN2a]
  state: D=0
  corners: [ss, tt]
- devices: [MC3N, MN1a, MN3a]
  state: D=0
  corners: [ss, tt]
- devices: [MC3N, MN1b, MN2b]
  state: D=1
  corners: [ss, tt]
- devices: [MC3N, MN1b, MT2N]
  state: D=1
  corners: [ss, tt]
- devices: [MC3N, MN1b, MT3N]
  state: D=1
  corners: [ss, tt]
- devices: [MC3N, MN2a, MN3a]
  state: D=0
  corners: [ss, tt]
- devices: [MC3N, MN2b, MT1N]
  state: D=1
  corners: [ss, tt]
- devices: [MC3N, MN2b, MT3N]
  state: D=1
  corners: [ss, tt]
- devices: [MC3N, MT1N, MT2N]
  state: D=1
  corners: [ss, tt]
- devices: [MC3N, MT1N, MT3N]
  state: D=1
  corners: [ss, tt]
- devices: [MC3N, MT2N, MT3N]
  state: D=1
  corners: [ss, tt]
- devices: [MF1N, MF2N, MF3N]
  state: D=1
  corners: [ss, tt]
- devices: [MF1N, MF2N, MN1b]
  state: D=1
  corners: [ss, tt]
- devices: [MF1N, MF2N, MN2b]
  state: D=1
  corners: [ss, tt]
- devices: [MF1N, MF2N, MN3b]
  state: D=1
  corners: [ss, tt]
- devices: [MF1N, MF2N, MNO2]
  state: D=1
  corners: [ss, tt]
- devices: [MF1N, MF2N, MT1N]
  state: D=1
  corners: [ss, tt]
- devices: [MF1N, MF2N, MT2N]
  state: D=1
  corners: [ss, tt]
- devices: [MF1N, MF2N, MT3N]
  state: D=1
  corners: [ss, tt]
- devices: [MF1N, MF2N, MV2]
  state: D=1
  corners: [ss, tt]
- devices: [MF1N, MF2N, MV5]
  state: D=1
  corners: [ss, tt]
- devices: [MF1N, MF3N, MN1b]
  state: D=1
  corners: [ss, tt]
- devices: [MF1N, MF3N, MN2b]
  state: D=1
  corners: [ss, tt]
- devices: [MF1N, MF3N, MN3b]
  state: D=1
  corners: [ss, tt]
- devices: [MF1N, MF3N, MNO2]
  state: D=1
  corners: [ss, tt]
- devices: [MF1N, MF3N, MT1N]
  state: D=1
  corners: [ss, tt]
- devices: [MF1N, MF3N, MT2N]
  state: D=1
  corners: [ss, tt]
- devices: [MF1N, MF3N, MT3N]
  state: D=1
  corners: [ss, tt]
- devices: [MF1N, MF3N, MV2]
  state: D=1
  corners: [ss, tt]
- devices: [MF1N, MF3N, MV5]
  state: D=1
  corners: [ss, tt]
- devices: [MF1N, MN1b, MN2b]
  state: D=1
  corners: [ss, tt]
- devices: [MF1N, MN1b, MN3b]
  state: D=1
  corners: [ss, tt]
- devices: [MF1N, MN1b, MT2N]
  state: D=1
  corners: [ss, tt]
- devices: [MF1N, MN1b, MT3N]
  state: D=1
  corners: [ss, tt]
- devices: [MF1N, MN2b, MN3b]
  state: D=1
  corners: [ss, tt]
- devices: [MF1N, MN2b, MNO2]
  state: D=1
  corners: [ss, tt]
- devices: [MF1N, MN2b, MT1N]
  state: D=1
  corners: [ss, tt]
- devices: [MF1N, MN2b, MT2N]
  state: D=1
  corners: [ss, tt]
- devices: [MF1N, MN2b, MT3N]
  state: D=1
  corners: [ss, tt]
- devices: [MF1N, MN2b, MV2]
  state: D=1
  corners: [ss, tt]
- devices: [MF1N, MN2b, MV5]
  state: D=1
  corners: [ss, tt]
- devices: [MF1N, MN3b, MNO2]
  state: D=1
  corners: [ss, tt]
- devices: [MF1N, MN3b, MT1N]
  state: D=1
  corners: [ss, tt]
- devices: [MF1N, MN3b, MT2N]
  state: D=1
  corners: [ss, tt]
- devices: [MF1N, MN3b, MT3N]
  state: D=1
  corners: [ss, tt]
- devices: [MF1N, MN3b, MV2]
  state: D=1
  corners: [ss, tt]
- devices: [MF1N, MN3b, MV5]
  state: D=1
  corners: [ss, tt]
- devices: [MF1N, MNO2, MT2N]
  state: D=1
  corners: [ss, tt]
- devices: [MF1N, MNO2, MT3N]
  state: D=1
  corners: [ss, tt]
- devices: [MF1N, MT1N, MT2N]
  state: D=1
  corners: [ss, tt]
- devices: [MF1N, MT1N, MT3N]
  state: D=1
  corners: [ss, tt]
- devices: [MF1N, MT2N, MT3N]
  state: D=1
  corners: [ss, tt]
- devices: [MF1N, MT2N, MV2]
  state: D=1
  corners: [ss, tt]
- devices: [MF1N, MT2N, MV5]
  state: D=1
  corners: [ss, tt]
- devices: [MF1N, MT3N, MV2]
  state: D=1
  corners: [ss, tt]
- devices: [MF1N, MT3N, MV5]
  state: D=1
  corners: [ss, tt]
- devices: [MF1P, MF2P, MF3P]
  state: D=0
  corners: [ss, tt]
- devices: [MF1P, MF2P, MP1b]
  state: D=0
  corners: [ss, tt]
- devices: [MF1P, MF2P, MP2b]
  state: D=0
  corners: [ss, tt]
- devices: [MF1P, MF2P, MP3b]
  state: D=0
  corners: [ss, tt]
- devices: [MF1P, MF2P, MPO2]
  state: D=0
  corners: [ss, tt]
- devices: [MF1P, MF2P, MT1P]
  state: D=0
  corners: [ss, tt]
- devices: [MF1P, MF2P, MT2P]
  state: D=0
  corners: [ss, tt]
- devices: [MF1P, MF2P, MT3P]
  state: D=0
  corners: [ss, tt]
- devices: [MF1P, MF2P, MW2]
  state: D=0
  corners: [ss, tt]
- devices: [MF1P, MF2P, MW5]
  state: D=0
  corners: [ss, tt]
- devices: [MF1P, MF3P, MP1b]
  state: D=0
  corners: [ss, tt]
- devices: [MF1P, MF3P, MP2b]
  state: D=0
  corners: [ss, tt]
- devices: [MF1P, MF3P, MP3b]
  state: D=0
  corners: [ss, tt]
- devices: [MF1P, MF3P, MPO2]
  state: D=0
  corners: [ss, tt]
- devices: [MF1P, MF3P, MT1P]
  state: D=0
  corners: [ss, tt]
- devices: [MF1P, MF3P, MT2P]
  state: D=0
  corners: [ss, tt]
- devices: [MF1P, MF3P, MT3P]
  state: D=0
  corners: [ss, tt]
- devices: [MF1P, MF3P, MW2]
  state: D=0
  corners: [ss, tt]
- devices: [MF1P, MF3P, MW5]
  state: D=0
  corners: [ss, tt]
- devices: [MF1P, MP1b, MP2b]
  state: D=0
  corners: [ss, tt]
- devices: [MF1P, MP1b, MP3b]
  state: D=0
  corners: [ss, tt]
- devices: [MF1P, MP1b, MT2P]
  state: D=0
  corners: [ss, tt]
- devices: [MF1P, MP1b, MT3P]
  state: D=0
  corners: [ss, tt]
- devices: [MF1P, MP2b, MP3b]
  state: D=0
  corners: [ss, tt]
- devices: [MF1P, MP2b, MPO2]
  state: D=0
  corners: [ss, tt]
- devices: [MF1P, MP2b, MT1P]
  state: D=0
  corners: [ss, tt]
- devices: [MF1P, MP2b, MT2P]
  state: D=0
  corners: [ss, tt]
- devices: [MF1P, MP2b, MT3P]
  state: D=0
  corners: [ss, tt]
- devices: [MF1P, MP2b, MW2]
  state: D=0
  corners: [ss, tt]
- devices: [MF1P, MP2b, MW5]
  state: D=0
  corners: [ss, tt]
- devices: [MF1P, MP3b, MPO2]
  state: D=0
  corners: [ss, tt]
- devices: [MF1P, MP3b, MT1P]
  state: D=0
  corners: [ss, tt]
- devices: [MF1P, MP3b, MT2P]
  state: D=0
  corners: [ss, tt]
- devices: [MF1P, MP3b, MT3P]
  state: D=0
  corners: [ss, tt]
- devices: [MF1P, MP3b, MW2]
  state: D=0
  corners: [ss, tt]
- devices: [MF1P, MP3b, MW5]
  state: D=0
  corners: [ss, tt]
- devices: [MF1P, MPO2, MT2P]
  state: D=0
  corners: [ss, tt]
- devices: [MF1P, MPO2, MT3P]
  state: D=0
  corners: [ss, tt]
- devices: [MF1P, MT1P, MT2P]
  state: D=0
  corners: [ss, tt]
- devices: [MF1P, MT1P, MT3P]
  state: D=0
  corners: [ss, tt]
- devices: [MF1P, MT2P, MT3P]
  state: D=0
  corners: [ss, tt]
- devices: [MF1P, MT2P, MW2]
  state: D=0
  corners: [ss, tt]
- devices: [MF1P, MT2P, MW5]
  state: D=0
  corners: [ss, tt]
- devices: [MF1P, MT3P, MW2]
  state: D=0
  corners: [ss, tt]
- devices: [MF1P, MT3P, MW5]
  state: D=0
  corners: [ss, tt]
- devices: [MF2N, MF3N, MN1b]
  state: D=1
  corners: [ss, tt]
- devices: [MF2N, MF3N, MN2b]
  state: D=1
  corners: [ss, tt]
- devices: [MF2N, MF3N, MN3b]
  state: D=1
  corners: [ss, tt]
- devices: [MF2N, MF3N, MNO2]
  state: D=1
  corners: [ss, tt]
- devices: [MF2N, MF3N, MT1N]
  state: D=1
  corners: [ss, tt]
- devices: [MF2N, MF3N, MT2N]
  state: D=1
  corners: [ss, tt]
- devices: [MF2N, MF3N, MT3N]
  state: D=1
  corners: [ss, tt]
- devices: [MF2N, MF3N, MV2]
  state: D=1
  corners: [ss, tt]
- devices: [MF2N, MF3N, MV5]
  state: D=1
  corners: [ss, tt]
- devices: [MF2N, MN1b, MN2b]
  state: D=1
  corners: [ss, tt]
- devices: [MF2N, MN1b, MN3b]
  state: D=1
  corners: [ss, tt]
- devices: [MF2N, MN1b, MNO2]
  state: D=1
  corners: [ss, tt]
- devices: [MF2N, MN1b, MT1N]
  state: D=1
  corners: [ss, tt]
- devices: [MF2N, MN1b, MT2N]
  state: D=1
  corners: [ss, tt]
- devices: [MF2N, MN1b, MT3N]
  state: D=1
  corners: [ss, tt]
- devices: [MF2N, MN1b, MV2]
  state: D=1
  corners: [ss, tt]
- devices: [MF2N, MN1b, MV5]
  state: D=1
  corners: [ss, tt]
- devices: [MF2N, MN2b, MN3b]
  state: D=1
  corners: [ss, tt]
- devices: [MF2N, MN2b, MT1N]
  state: D=1
  corners: [ss, tt]
- devices: [MF2N, MN2b, MT3N]
  state: D=1
  corners: [ss, tt]
- devices: [MF2N, MN3b, MNO2]
  state: D=1
  corners: [ss, tt]
- devices: [MF2N, MN3b, MT1N]
  state: D=1
  corners: [ss, tt]
- devices: [MF2N, MN3b, MT2N]
  state: D=1
  corners: [ss, tt]
- devices: [MF2N, MN3b, MT3N]
  state: D=1
  corners: [ss, tt]
- devices: [MF2N, MN3b, MV2]
  state: D=1
  corners: [ss, tt]
- devices: [MF2N, MN3b, MV5]
  state: D=1
  corners: [ss, tt]
- devices: [MF2N, MNO2, MT1N]
  state: D=1
  corners: [ss, tt]
- devices: [MF2N, MNO2, MT3N]
  state: D=1
  corners: [ss, tt]
- devices: [MF2N, MT1N, MT2N]
  state: D=1
  corners: [ss, tt]
- devices: [MF2N, MT1N, MT3N]
  state: D=1
  corners: [ss, tt]
- devices: [MF2N, MT1N, MV2]
  state: D=1
  corners: [ss, tt]
- devices: [MF2N, MT1N, MV5]
  state: D=1
  corners: [ss, tt]
- devices: [MF2N, MT2N, MT3N]
  state: D=1
  corners: [ss, tt]
- devices: [MF2N, MT3N, MV2]
  state: D=1
  corners: [ss, tt]
- devices: [MF2N, MT3N, MV5]
  state: D=1
  corners: [ss, tt]
- devices: [MF2P, MF3P, MP1b]
  state: D=0
  corners: [ss, tt]
- devices: [MF2P, MF3P, MP2b]
  state: D=0
  corners: [ss, tt]
- devices: [MF2P, MF3P, MP3b]
  state: D=0
  corners: [ss, tt]
- devices: [MF2P, MF3P, MPO2]
  state: D=0
  corners: [ss, tt]
- devices: [MF2P, MF3P, MT1P]
  state: D=0
  corners: [ss, tt]
- devices: [MF2P, MF3P, MT2P]
  state: D=0
  corners: [ss, tt]
- devices: [MF2P, MF3P, MT3P]
  state: D=0
  corners: [ss, tt]
- devices: [MF2P, MF3P, MW2]
  state: D=0
  corners: [ss, tt]
- devices: [MF2P, MF3P, MW5]
  state: D=0
  corners: [ss, tt]
- devices: [MF2P, MP1b, MP2b]
  state: D=0
  corners: [ss, tt]
- devices: [MF2P, MP1b, MP3b]
  state: D=0
  corners: [ss, tt]
- devices: [MF2P, MP1b, MPO2]
  state: D=0
  corners: [ss, tt]
- devices: [MF2P, MP1b, MT1P]
  state: D=0
  corners: [ss, tt]
- devices: [MF2P, MP1b, MT2P]
  state: D=0
  corners: [ss, tt]
- devices: [MF2P, MP1b, MT3P]
  state: D=0
  corners: [ss, tt]
- devices: [MF2P, MP1b, MW2]
  state: D=0
  corners: [ss, tt]
- devices: [MF2P, MP1b, MW5]
  state: D=0
  corners: [ss, tt]
- devices: [MF2P, MP2b, MP3b]
  state: D=0
  corners: [ss, tt]
- devices: [MF2P, MP2b, MT1P]
  state: D=0
  corners: [ss, tt]
- devices: [MF2P, MP2b, MT3P]
  state: D=0
  corners: [ss, tt]
- devices: [MF2P, MP3b, MPO2]
  state: D=0
  corners: [ss, tt]
- devices: [MF2P, MP3b, MT1P]
  state: D=0
  corners: [ss, tt]
- devices: [MF2P, MP3b, MT2P]
  state: D=0
  corners: [ss, tt]
- devices: [MF2P, MP3b, MT3P]
  state: D=0
  corners: [ss, tt]
- devices: [MF2P, MP3b, MW2]
  state: D=0
  corners: [ss, tt]
- devices: [MF2P, MP3b, MW5]
  state: D=0
  corners: [ss, tt]
- devices: [MF2P, MPO2, MT1P]
  state: D=0
  corners: [ss, tt]
- devices: [MF2P, MPO2, MT3P]
  state: D=0
  corners: [ss, tt]
- devices: [MF2P, MT1P, MT2P]
  state: D=0
  corners: [ss, tt]
- devices: [MF2P, MT1P, MT3P]
  state: D=0
  corners: [ss, tt]
- devices: [MF2P, MT1P, MW2]
  state: D=0
  corners: [ss, tt]
- devices: [MF2P, MT1P, MW5]
  state: D=0
  corners: [ss, tt]
- devices: [MF2P, MT2P, MT3P]
  state: D=0
  corners: [ss, tt]
- devices: [MF2P, MT3P, MW2]
  state: D=0
  corners: [ss, tt]
- devices: [MF2P, MT3P, MW5]
  state: D=0
  corners: [ss, tt]
- devices: [MF3N, MN1b, MN2b]
  state: D=1
  corners: [ss, tt]
- devices: [MF3N, MN1b, MN3b]
  state: D=1
  corners: [ss, tt]
- devices: [MF3N, MN1b, MNO2]
  state: D=1
  corners: [ss, tt]
- devices: [MF3N, MN1b, MT1N]
  state: D=1
  corners: [ss, tt]
- devices: [MF3N, MN1b, MT2N]
  state: D=1
  corners: [ss, tt]
- devices: [MF3N, MN1b, MT3N]
  state: D=1
  corners: [ss, tt]
- devices: [MF3N, MN1b, MV2]
  state: D=1
  corners: [ss, tt]
- devices: [MF3N, MN1b, MV5]
  state: D=1
  corners: [ss, tt]
- devices: [MF3N, MN2b, MN3b]
  state: D=1
  corners: [ss, tt]
- devices: [MF3N, MN2b, MNO2]
  state: D=1
  corners: [ss, tt]
- devices: [MF3N, MN2b, MT1N]
  state: D=1
  corners: [ss, tt]
- devices: [MF3N, MN2b, MT2N]
  state: D=1
  corners: [ss, tt]
- devices: [MF3N, MN2b, MT3N]
  state: D=1
  corners: [ss, tt]
- devices: [MF3N, MN2b, MV2]
  state: D=1
  corners: [ss, tt]
- devices: [MF3N, MN2b, MV5]
  state: D=1
  corners: [ss, tt]
- devices: [MF3N, MN3b, MT1N]
  state: D=1
  corners: [ss, tt]
- devices: [MF3N, MN3b, MT2N]
  state: D=1
  corners: [ss, tt]
- devices: [MF3N, MNO2, MT1N]
  state: D=1
  corners: [ss, tt]
- devices: [MF3N, MNO2, MT2N]
  state: D=1
  corners: [ss, tt]
- devices: [MF3N, MT1N, MT2N]
  state: D=1
  corners: [ss, tt]
- devices: [MF3N, MT1N, MT3N]
  state: D=1
  corners: [ss, tt]
- devices: [MF3N, MT1N, MV2]
  state: D=1
  corners: [ss, tt]
- devices: [MF3N, MT1N, MV5]
  state: D=1
  corners: [ss, tt]
- devices: [MF3N, MT2N, MT3N]
  state: D=1
  corners: [ss, tt]
- devices: [MF3N, MT2N, MV2]
  state: D=1
  corners: [ss, tt]
- devices: [MF3N, MT2N, MV5]
  state: D=1
  corners: [ss, tt]
- devices: [MF3P, MP1b, MP2b]
  state: D=0
  corners: [ss, tt]
- devices: [MF3P, MP1b, MP3b]
  state: D=0
  corners: [ss, tt]
- devices: [MF3P, MP1b, MPO2]
  state: D=0
  corners: [ss, tt]
- devices: [MF3P, MP1b, MT1P]
  state: D=0
  corners: [ss, tt]
- devices: [MF3P, MP1b, MT2P]
  state: D=0
  corners: [ss, tt]
- devices: [MF3P, MP1b, MT3P]
  state: D=0
  corners: [ss, tt]
- devices: [MF3P, MP1b, MW2]
  state: D=0
  corners: [ss, tt]
- devices: [MF3P, MP1b, MW5]
  state: D=0
  corners: [ss, tt]
- devices: [MF3P, MP2b, MP3b]
  state: D=0
  corners: [ss, tt]
- devices: [MF3P, MP2b, MPO2]
  state: D=0
  corners: [ss, tt]
- devices: [MF3P, MP2b, MT1P]
  state: D=0
  corners: [ss, tt]
- devices: [MF3P, MP2b, MT2P]
  state: D=0
  corners: [ss, tt]
- devices: [MF3P, MP2b, MT3P]
  state: D=0
  corners: [ss, tt]
- devices: [MF3P, MP2b, MW2]
  state: D=0
  corners: [ss, tt]
- devices: [MF3P, MP2b, MW5]
  state: D=0
  corners: [ss, tt]
- devices: [MF3P, MP3b, MT1P]
  state: D=0
  corners: [ss, tt]
- devices: [MF3P, MP3b, MT2P]
  state: D=0
  corners: [ss, tt]
- devices: [MF3P, MPO2, MT1P]
  state: D=0
  corners: [ss, tt]
- devices: [MF3P, MPO2, MT2P]
  state: D=0
  corners: [ss, tt]
- devices: [MF3P, MT1P, MT2P]
  state: D=0
  corners: [ss, tt]
- devices: [MF3P, MT1P, MT3P]
  state: D=0
  corners: [ss, tt]
- devices: [MF3P, MT1P, MW2]
  state: D=0
  corners: [ss, tt]
- devices: [MF3P, MT1P, MW5]
  state: D=0
  corners: [ss, tt]
- devices: [MF3P, MT2P, MT3P]
  state: D=0
  corners: [ss, tt]
- devices: [MF3P, MT2P, MW2]
  state: D=0
  corners: [ss, tt]
- devices: [MF3P, MT2P, MW5]
  state: D=0
  corners: [ss, tt]
- devices: [MN1a, MN2a, MN3a]
  state: D=0
  corners: [ss, tt]
- devices: [MN1a, MN2a, MNO1]
  state: D=0
  corners: [ss, tt]
- devices: [MN1a, MN3a, MNO1]
  state: D=0
  corners: [ss, tt]
- devices: [MN1b, MN2b, MN3b]
  state: D=1
  corners: [ss, tt]
- devices: [MN1b, MN2b, MNO2]
  state: D=1
  corners: [ss, tt]
- devices: [MN1b, MN2b, MT1N]
  state: D=1
  corners: [ss, tt]
- devices: [MN1b, MN2b, MT2N]
  state: D=1
  corners: [ss, tt]
- devices: [MN1b, MN2b, MT3N]
  state: D=1
  corners: [ss, tt]
- devices: [MN1b, MN2b, MV2]
  state: D=1
  corners: [ss, tt]
- devices: [MN1b, MN2b, MV5]
  state: D=1
  corners: [ss, tt]
- devices: [MN1b, MN3b, MNO2]
  state: D=1
  corners: [ss, tt]
- devices: [MN1b, MN3b, MT1N]
  state: D=1
  corners: [ss, tt]
- devices: [MN1b, MN3b, MT2N]
  state: D=1
  corners: [ss, tt]
- devices: [MN1b, MN3b, MT3N]
  state: D=1
  corners: [ss, tt]
- devices: [MN1b, MN3b, MV2]
  state: D=1
  corners: [ss, tt]
- devices: [MN1b, MN3b, MV5]
  state: D=1
  corners: [ss, tt]
- devices: [MN1b, MNO2, MT2N]
  state: D=1
  corners: [ss, tt]
- devices: [MN1b, MNO2, MT3N]
  state: D=1
  corners: [ss, tt]
- devices: [MN1b, MT1N, MT2N]
  state: D=1
  corners: [ss, tt]
- devices: [MN1b, MT1N, MT3N]
  state: D=1
  corners: [ss, tt]
- devices: [MN1b, MT2N, MT3N]
  state: D=1
  corners: [ss, tt]
- devices: [MN1b, MT2N, MV2]
  state: D=1
  corners: [ss, tt]
- devices: [MN1b, MT2N, MV5]
  state: D=1
  corners: [ss, tt]
- devices: [MN1b, MT3N, MV2]
  state: D=1
  corners: [ss, tt]
- devices: [MN1b, MT3N, MV5]
  state: D=1
  corners: [ss, tt]
- devices: [MN2a, MN3a, MNO1]
  state: D=0
  corners: [ss, tt]
- devices: [MN2b, MN3b, MNO2]
  state: D=1
  corners: [ss, tt]
- devices: [MN2b, MN3b, MT1N]
  state: D=1
  corners: [ss, tt]
- devices: [MN2b, MN3b, MT2N]
  state: D=1
  corners: [ss, tt]
- devices: [MN2b, MN3b, MT3N]
  state: D=1
  corners: [ss, tt]
- devices: [MN2b, MN3b, MV2]
  state: D=1
  corners: [ss, tt]
- devices: [MN2b, MN3b, MV5]
  state: D=1
  corners: [ss, tt]
- devices: [MN2b, MNO2, MT1N]
  state: D=1
  corners: [ss, tt]
- devices: [MN2b, MNO2, MT3N]
  state: D=1
  corners: [ss, tt]
- devices: [MN2b, MT1N, MT2N]
  state: D=1
  corners: [ss, tt]
- devices: [MN2b, MT1N, MT3N]
  state: D=1
  corners: [ss, tt]
- devices: [MN2b, MT1N, MV2]
  state: D=1
  corners: [ss, tt]
- devices: [MN2b, MT1N, MV5]
  state: D=1
  corners: [ss, tt]
- devices: [MN2b, MT2N, MT3N]
  state: D=1
  corners: [ss, tt]
- devices: [MN2b, MT3N, MV2]
  state: D=1
  corners: [ss, tt]
- devices: [MN2b, MT3N, MV5]
  state: D=1
  corners: [ss, tt]
- devices: [MN3b, MNO2, MT1N]
  state: D=1
  corners: [ss, tt]
- devices: [MN3b, MNO2, MT2N]
  state: D=1
  corners: [ss, tt]
- devices: [MN3b, MT1N, MT2N]
  state: D=1
  corners: [ss, tt]
- devices: [MN3b, MT1N, MT3N]
  state: D=1
  corners: [ss, tt]
- devices: [MN3b, MT1N, MV2]
  state: D=1
  corners: [ss, tt]
- devices: [MN3b, MT1N, MV5]
  state: D=1
  corners: [ss, tt]
- devices: [MN3b, MT2N, MT3N]
  state: D=1
  corners: [ss, tt]
- devices: [MN3b, MT2N, MV2]
  state: D=1
  corners: [ss, tt]
- devices: [MN3b, MT2N, MV5]
  state: D=1
  corners: [ss, tt]
- devices: [MNO2, MT1N, MT2N]
  state: D=1
  corners: [ss, tt]
- devices: [MNO2, MT1N, MT3N]
  state: D=1
  corners: [ss, tt]
- devices: [MNO2, MT2N, MT3N]
  state: D=1
  corners: [ss, tt]
- devices: [MP1a, MP2a, MP3a]
  state: D=1
  corners: [ss, tt]
- devices: [MP1a, MP2a, MPO1]
  state: D=1
  corners: [ss, tt]
- devices: [MP1a, MP3a, MPO1]
  state: D=1
  corners: [ss, tt]
- devices: [MP1b, MP2b, MP3b]
  state: D=0
  corners: [ss, tt]
- devices: [MP1b, MP2b, MPO2]
  state: D=0
  corners: [ss, tt]
- devices: [MP1b, MP2b, MT1P]
  state: D=0
  corners: [ss, tt]
- devices: [MP1b, MP2b, MT2P]
  state: D=0
  corners: [ss, tt]
- devices: [MP1b, MP2b, MT3P]
  state: D=0
  corners: [ss, tt]
- devices: [MP1b, MP2b, MW2]
  state: D=0
  corners: [ss, tt]
- devices: [MP1b, MP2b, MW5]
  state: D=0
  corners: [ss, tt]
- devices: [MP1b, MP3b, MPO2]
  state: D=0
  corners: [ss, tt]
- devices: [MP1b, MP3b, MT1P]
  state: D=0
  corners: [ss, tt]
- devices: [MP1b, MP3b, MT2P]
  state: D=0
  corners: [ss, tt]
- devices: [MP1b, MP3b, MT3P]
  state: D=0
  corners: [ss, tt]
- devices: [MP1b, MP3b, MW2]
  state: D=0
  corners: [ss, tt]
- devices: [MP1b, MP3b, MW5]
  state: D=0
  corners: [ss, tt]
- devices: [MP1b, MPO2, MT2P]
  state: D=0
  corners: [ss, tt]
- devices: [MP1b, MPO2, MT3P]
  state: D=0
  corners: [ss, tt]
- devices: [MP1b, MT1P, MT2P]
  state: D=0
  corners: [ss, tt]
- devices: [MP1b, MT1P, MT3P]
  state: D=0
  corners: [ss, tt]
- devices: [MP1b, MT2P, MT3P]
  state: D=0
  corners: [ss, tt]
- devices: [MP1b, MT2P, MW2]
  state: D=0
  corners: [ss, tt]
- devices: [MP1b, MT2P, MW5]
  state: D=0
  corners: [ss, tt]
- devices: [MP1b, MT3P, MW2]
  state: D=0
  corners: [ss, tt]
- devices: [MP1b, MT3P, MW5]
  state: D=0
  corners: [ss, tt]
- devices: [MP2a, MP3a, MPO1]
  state: D=1
  corners: [ss, tt]
- devices: [MP2b, MP3b, MPO2]
  state: D=0
  corners: [ss, tt]
- devices: [MP2b, MP3b, MT1P]
  state: D=0
  corners: [ss, tt]
- devices: [MP2b, MP3b, MT2P]
  state: D=0
  corners: [ss, tt]
- devices: [MP2b, MP3b, MT3P]
  state: D=0
  corners: [ss, tt]
- devices: [MP2b, MP3b, MW2]
  state: D=0
  corners: [ss, tt]
- devices: [MP2b, MP3b, MW5]
  state: D=0
  corners: [ss, tt]
- devices: [MP2b, MPO2, MT1P]
  state: D=0
  corners: [ss, tt]
- devices: [MP2b, MPO2, MT3P]
  state: D=0
  corners: [ss, tt]
- devices: [MP2b, MT1P, MT2P]
  state: D=0
  corners: [ss, tt]
- devices: [MP2b, MT1P, MT3P]
  state: D=0
  corners: [ss, tt]
- devices: [MP2b, MT1P, MW2]
  state: D=0
  corners: [ss, tt]
- devices: [MP2b, MT1P, MW5]
  state: D=0
  corners: [ss, tt]
- devices: [MP2b, MT2P, MT3P]
  state: D=0
  corners: [ss, tt]
- devices: [MP2b, MT3P, MW2]
  state: D=0
  corners: [ss, tt]
- devices: [MP2b, MT3P, MW5]
  state: D=0
  corners: [ss, tt]
- devices: [MP3b, MPO2, MT1P]
  state: D=0
  corners: [ss, tt]
- devices: [MP3b, MPO2, MT2P]
  state: D=0
  corners: [ss, tt]
- devices: [MP3b, MT1P, MT2P]
  state: D=0
  corners: [ss, tt]
- devices: [MP3b, MT1P, MT3P]
  state: D=0
  corners: [ss, tt]
- devices: [MP3b, MT1P, MW2]
  state: D=0
  corners: [ss, tt]
- devices: [MP3b, MT1P, MW5]
  state: D=0
  corners: [ss, tt]
- devices: [MP3b, MT2P, MT3P]
  state: D=0
  corners: [ss, tt]
- devices: [MP3b, MT2P, MW2]
  state: D=0
  corners: [ss, tt]
- devices: [MP3b, MT2P, MW5]
  state: D=0
  corners: [ss, tt]
- devices: [MPO2, MT1P, MT2P]
  state: D=0
  corners: [ss, tt]
- devices: [MPO2, MT1P, MT3P]
  state: D=0
  corners: [ss, tt]
- devices: [MPO2, MT2P, MT3P]
  state: D=0
  corners: [ss, tt]
- devices: [MT1N, MT2N, MT3N]
  state: D=1
  corners: [ss, tt]
- devices: [MT1N, MT2N, MV2]
  state: D=1
  corners: [ss, tt]
- devices: [MT1N, MT2N, MV5]
  state: D=1
  corners: [ss, tt]
- devices: [MT1N, MT3N, MV2]
  state: D=1
  corners: [ss, tt]
- devices: [MT1N, MT3N, MV5]
  state: D=1
  corners: [ss, tt]
- devices: [MT1P, MT2P, MT3P]
  state: D=0
  corners: [ss, tt]
- devices: [MT1P, MT2P, MW2]
  state: D=0
  corners: [ss, tt]
- devices: [MT1P, MT2P, MW5]
  state: D=0
  corners: [ss, tt]
- devices: [MT1P, MT3P, MW2]
  state: D=0
  corners: [ss, tt]
- devices: [MT1P, MT3P, MW5]
  state: D=0
  corners: [ss, tt]
- devices: [MT2N, MT3N, MV2]
  state: D=1
  corners: [ss, tt]
- devices: [MT2N, MT3N, MV5]
  state: D=1
  corners: [ss, tt]
- devices: [MT2P, MT3P, MW2]
  state: D=0
  corners: [ss, tt]
- devices: [MT2P, MT3P, MW5]
  state: D=0
  corners: [ss, tt]
