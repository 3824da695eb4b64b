"""whr__mbl4_shared: 4-bit multi-bit latch (D0..D3, GATE -> Q0..Q3), shared wells.  52 transistors.

One shared clock buffer (GB = !GATE, G = !GB) drives the clock input G of all four
D latches; each bit is whr__dlat_1 on G (its own complement GNi = !G, transmission gates
D -> m (G) and fb -> m (GNi), m -> mb, mb -> fb and mb -> Q).  A local complement per bit
keeps one struck clock node from opening four latches at once (a shared GN would be such
a node) and lets each bit route as a module of its own.
All bits sit in one nwell and one p-region.  The cell is about 31 um wide, so the row's
tap cells at its ends cannot keep its middle within the latch-up tap distance (LU.2 /
LU.3: every diffusion within 15 um of a tap): like a normal cell that wide it has one tap
column of its own, between bits 1 and 2, and so ties its own wells (no VPB/VNB pins).
whr__mbl4_slit is the same circuit with a well slit between bits and a tap in each well.
Placement: clock buffer | bit 0 | bit 1 | bit 2 | bit 3, each bit a module (routed inside
its own columns, joined on G by met2) starting on an even column (ALIGN).  Neighbouring
bits are one island gap apart (whr audit --pairs: bit 1's clock inverter to bit 0's loop
inverter, 1.55 um on hd272); the gap is the routing room of the joins, so widening it
costs area (the slit variant gives 3.39 um for +17 % area).
Sizes: nfets 0.42, pfets 0.63 (pfet_01v8_hvt).
"""
from whr.chains import Island, build_chains

KIND = "mlatch"
BITS = 4
FUNCTION = {f"Q{i}": f"IQ{i}" for i in range(BITS)}
LATCH = {"enable": "GATE", "data_in": [f"D{i}" for i in range(BITS)]}
KIT = "dlxtp_1"
COPIES = tuple(f"B{i}" for i in range(BITS))   # one bit cannot upset another (whr audit --pairs)
GAP = 1      # empty columns after each bit: room for the joins
CGAP = 1     # empty columns after the clock buffer
# every bit starts on an even column (the parity on which a bit module routes; the
# router's two poly-contact levels alternate by column)
ALIGN = {"C": 1, **{f"B{i}": 0 for i in range(BITS)}}
PINS = {"GATE": "input", **{f"D{i}": "input" for i in range(BITS)}, **{f"Q{i}": "output" for i in range(BITS)}}


def bit(i):
    """One D latch on the shared clock G, as module B<i> (device names carry i)."""
    g = f"B{i}"
    return [Island(n=f"GN{i} MC{i}N:G VGND", p=f"GN{i} MC{i}P:G VPWR", group=g),
            Island(n=f"D{i} MT{i}N:G m{i} MF{i}N:GN{i} fb{i}", p=f"D{i} MT{i}P:GN{i} m{i} MF{i}P:G fb{i}", group=g),
            Island(n=f"fb{i} MN{i}b:mb{i} VGND MN{i}q:mb{i} Q{i}", p=f"fb{i} MP{i}b:mb{i} VPWR MP{i}q:mb{i} Q{i}", group=g),
            Island(n=f"VGND MN{i}a:m{i} mb{i}", p=f"VPWR MP{i}a:m{i} mb{i}", group=g, gap_after=GAP)]


ISLANDS = [Island(n="GB MNB:GATE VGND MNG:GB G", p="GB MPB:GATE VPWR MPG:GB G", group="C", gap_after=CGAP)] + \
    [isl for i in range(BITS) for isl in bit(i)]


def build(t, name="whr__mbl4_shared", slit=False):
    return build_chains(t, name, ISLANDS, {}, PINS, default_w={"nmos": 0.42, "pmos": 0.63},
                        wells={"align": ALIGN, "slit": slit, "join": ("B0",), "taps": () if slit else ("B2",)})
