"""whr__mbl4_shared: 4-bit multi-bit latch (D0..D3, GATE -> Q0..Q3), shared wells.
38 transistors.  One shared clock buffer (GN = !GATE, G = !GN) drives the transmission
gates of four D latches (each as whr__dlat_1 without its clock inverter); all bits sit in
one nwell and one p-region, with the rails' taps left to the row's tap cells as any
normal cell.  Sizes: nfets 0.42, pfets 0.63 (pfet_01v8_hvt).
"""
from whr.chains import Island, build_chains

KIND = "mlatch"
FUNCTION = {f"Q{i}": f"IQ{i}" for i in range(4)}
LATCH = {"enable": "GATE", "data_in": [f"D{i}" for i in range(4)]}


def bit(i):
    return [Island(n=f"D{i} MT{i}N:G m{i} MF{i}N:GN fb{i}", p=f"D{i} MT{i}P:GN m{i} MF{i}P:G fb{i}"),
            Island(n=f"fb{i} MN{i}b:mb{i} VGND MN{i}q:mb{i} Q{i}", p=f"fb{i} MP{i}b:mb{i} VPWR MP{i}q:mb{i} Q{i}"),
            Island(n=f"VGND MN{i}a:m{i} mb{i}", p=f"VPWR MP{i}a:m{i} mb{i}")]


ISLANDS = [Island(n="GN MNC:GATE VGND MNG:GN G", p="GN MPC:GATE VPWR MPG:GN G")] + \
    [isl for i in range(4) for isl in bit(i)]


def build(t, name="whr__mbl4_shared"):
    pins = {"GATE": "input", **{f"D{i}": "input" for i in range(4)}, **{f"Q{i}": "output" for i in range(4)}}
    return build_chains(t, name, ISLANDS, {}, pins, default_w={"nmos": 0.42, "pmos": 0.63})
