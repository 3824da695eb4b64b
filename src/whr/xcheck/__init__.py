"""The Liberty cross-check: every entry of a committed Liberty file compared with a bench
that shares no code with the characteriser (whr.char): its own extraction (Magic, C only,
whr.xcheck.netlist), its own reading of what the Liberty claims (whr.xcheck.model, on the
project's one Liberty reader whr.libread), its own stimuli (whr.xcheck.plan) and its own
measurement of ngspice's waveforms (whr.xcheck.sims).  Common to both are only the
ngspice runner and the kit's MOS models (whr.spice: the kit's `.lib` section cut to its MOS
part, which tests/test_char.py proves bit-identical to the whole section) and the corner
table (whr.corners).

    python -m whr.xcheck <template> [--lib FILE] [--corner NAME] [cells...] [--all]
"""
