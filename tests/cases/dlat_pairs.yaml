cell: whr__dlat_1
written_by: whr sens (hand CDL cells/whr__dlat_1.cdl)
cdl_sha256: {ss: 10c12e0d7d95c5d6, tt: 10c12e0d7d95c5d6}
method: Q wrong 2 ns after a simultaneous strike of each pair / same-well triple of sensitive (off) transistors,
  3 x the largest single-node critical charge; tau_r 5 ps, tau_f 50 ps
corners: [ss, tt]
pairs:
- devices: [MN0, MN1]
  state: D=1
  corners: [ss, tt]
- devices: [MN0, MN2]
  state: D=0
  corners: [ss, tt]
- devices: [MN0, MN5]
  state: D=1
  corners: [ss, tt]
- devices: [MN0, MP1]
  state: D=0
  corners: [ss, tt]
- devices: [MN0, MP4]
  state: D=0
  corners: [ss, tt]
- devices: [MN0, MP5]
  state: D=0
  corners: [ss, tt]
- devices: [MN1, MN3]
  state: D=1
  corners: [ss, tt]
- devices: [MN1, MN4]
  state: D=1
  corners: [ss, tt]
- devices: [MN1, MN5]
  state: D=1
  corners: [ss, tt]
- devices: [MN1, MP2]
  state: D=1
  corners: [ss, tt]
- devices: [MN2, MP1]
  state: D=0
  corners: [ss, tt]
- devices: [MN2, MP3]
  state: D=0
  corners: [ss, tt]
- devices: [MN2, MP4]
  state: D=0
  corners: [ss, tt]
- devices: [MN2, MP5]
  state: D=0
  corners: [ss, tt]
- devices: [MN3, MN4]
  state: D=1
  corners: [ss, tt]
- devices: [MN3, MN5]
  state: D=1
  corners: [ss, tt]
- devices: [MN3, MP2]
  state: D=1
  corners: [ss, tt]
- devices: [MN4, MN5]
  state: D=1
  corners: [ss, tt]
- devices: [MN4, MP2]
  state: D=1
  corners: [ss, tt]
- devices: [MN5, MP2]
  state: D=1
  corners: [ss, tt]
- devices: [MP1, MP3]
  state: D=0
  corners: [ss, tt]
- devices: [MP1, MP4]
  state: D=0
  corners: [ss, tt]
- devices: [MP1, MP5]
  state: D=0
  corners: [ss, tt]
- devices: [MP3, MP4]
  state: D=0
  corners: [ss, tt]
- devices: [MP3, MP5]
  state: D=0
  corners: [ss, tt]
- devices: [MP4, MP5]
  state: D=0
  corners: [ss, tt]
triples:
- devices: [MN0, MN1, MN3]
  state: D=1
  corners: [ss, tt]
- devices: [MN0, MN1, MN4]
  state: D=1
  corners: [ss, tt]
- devices: [MN0, MN1, MN5]
  state: D=1
  corners: [ss, tt]
- devices: [MN0, MN3, MN5]
  state: D=1
  corners: [ss, tt]
- devices: [MN0, MN4, MN5]
  state: D=1
  corners: [ss, tt]
- devices: [MN1, MN3, MN4]
  state: D=1
  corners: [ss, tt]
- devices: [MN1, MN3, MN5]
  state: D=1
  corners: [ss, tt]
- devices: [MN1, MN4, MN5]
  state: D=1
  corners: [ss, tt]
- devices: [MN3, MN4, MN5]
  state: D=1
  corners: [ss, tt]
- devices: [MP1, MP3, MP4]
  state: D=0
  corners: [ss, tt]
- devices: [MP1, MP3, MP5]
  state: D=0
  corners: [ss, tt]
- devices: [MP1, MP4, MP5]
  state: D=0
  corners: [ss, tt]
- devices: [MP3, MP4, MP5]
  state: D=0
  corners: [ss, tt]
