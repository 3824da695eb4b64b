"""Post-layout verification and Liberty from our own ngspice runs (whr.char).

One fixture, for the whole test run, characterises every signed-off hd272 cell at both corners (RC
extraction, functional/tie/tap checks, Liberty, off-grid re-simulation) into
build/hd272/char_test/; the other tests read its results and run small must-fail benches.
"""
import json
import re
import shutil
import subprocess
import sys

import pytest

from conftest import ROOT, record_check, record_damage
from whr import library, libread
from whr.char import bench, resim
from whr.char.bench import CellSpec
from whr.corners import CORNERS
from whr.char.extract import subckt_ports
from whr.char.liberty import PHYSICAL_KINDS, read_liberty, table_of, with_cells_of, without_cells, write_liberty
from whr.char.run import LIBERTY_KINDS, characterise
from whr.signoff import fresh

T = "hd272"
OUT = ROOT / "build" / T / "char_test"
MAG = ROOT / "build" / T / "signoff" / "mag"


@pytest.fixture(scope="module")
def char():
    """`make test` runs the sign-off first; run it here only if its output is stale."""
    if not fresh(T):
        from whr.signoff import signoff
        from whr.template import Template
        t = Template.load(ROOT / "templates" / f"{T}.yaml")
        cells = [library.build(n, t) for n in library.cell_names()]
        signoff(cells, t, ROOT / "build" / T / "signoff", T)
    shutil.rmtree(OUT, ignore_errors=True)
    return characterise(T, lib_dir=OUT / "lib", work=OUT / "work", multibit="check")


def multibit(char) -> list:
    """The multi-bit latches (check mode: functional check and one arc against lib/<t>/)."""
    return sorted(n for n, r in char["cells"].items() if r["kind"] == "mlatch")


def checked(char) -> list:
    """The cells whose tables the check mode does not rewrite (the multi-bit latches and
    the latches of more than CHECK_DEVICES devices): checked against lib/<t>/."""
    return sorted(n for n, r in char["cells"].items() if r["tables"] == "committed")


def _lib_of(char, name, corner):
    """The Liberty an arc of `name` is checked against: the regenerated one, or for a
    multi-bit latch the committed one (its tables come from `make char-<t>`)."""
    return (ROOT / "lib" / T / _libs(char)[corner].name) if name in checked(char) else _libs(char)[corner]


def _libs(rep):
    return {c: OUT / "lib" / f"whr_{T}__{c}.lib" for c in CORNERS}


def _spec(rep, name, **over) -> CellSpec:
    """A CellSpec for an extracted cell of the fixture run, with fields overridden."""
    net = OUT / "work" / "rcx" / f"{name}.spice"
    mod = library.load_source(name)
    from whr.char.run import cell_spec
    from whr.template import Template
    s = cell_spec(name, Template.load(ROOT / "templates" / f"{T}.yaml"))
    s.netlist, s.ports = net, subckt_ports(net, name)
    for k, v in over.items():
        setattr(s, k, v)
    assert mod.KIND == s.kind or "kind" in over
    return s


# ----------------------------------------------------------------- outcomes ----
def test_every_cell_passes_its_check_at_both_corners(char):
    kinds = {r["kind"] for r in char["cells"].values()}
    assert {"comb", "tie", "tap", "fill"} <= kinds, kinds
    for name, r in char["cells"].items():
        assert set(r["corners"]) == set(CORNERS), name
        for c, e in r["corners"].items():
            assert e["ok"], (name, c, e.get("func"), e.get("fails"))
            if r["kind"] in ("comb", "latch", "celem", "mlatch"):
                # every input vector (comb) / every Gray-walk step (latch) was sampled
                n = int(e["func"].split()[0])
                assert n >= 2, (name, c, e["func"])
    assert char["ok"]
    assert set(char["liberty"]) == set(CORNERS)


def test_every_signed_off_cell_is_characterised(char):
    signed = {p.stem for p in MAG.glob("whr__*.mag") if "__wrap" not in p.stem}
    assert set(char["cells"]) == signed & set(library.cell_names())


def test_liberty_contents(char):
    t_height = 2.72
    for corner, path in _libs(char).items():
        text = path.read_text()
        lib = read_liberty(path)
        assert lib.args == [f"whr_{T}__{corner}"]
        for attr, want in (("slew_lower_threshold_pct_rise", "20.000000"),
                           ("slew_upper_threshold_pct_fall", "80.000000"),
                           ("input_threshold_pct_rise", "50.000000"),
                           ("output_threshold_pct_fall", "50.000000")):
            assert lib.attrs[attr] == want, attr
        assert "rise_power = E(output rise) - 1/2 C V^2" in text          # method stated
        cells = {g.args[0]: g for g in lib.find("cell")}
        want = {n for n, r in char["cells"].items()
                if r["kind"] in LIBERTY_KINDS + PHYSICAL_KINDS and r["tables"] == "written"}
        assert {n for n, r in char["cells"].items() if r["kind"] in PHYSICAL_KINDS} <= set(cells)
        assert set(cells) == want
        for name, g in cells.items():
            w = library.build(name, __import__("whr").Template.load(ROOT / "templates" / f"{T}.yaml"))
            assert abs(float(g.attrs["area"]) - w.width / 1000 * w.height / 1000) < 1e-5, name
            assert w.height / 1000 in (t_height, 2 * t_height)
            if char["cells"][name]["kind"] in PHYSICAL_KINDS:     # tap, fill: no logic
                assert not g.find("pin") and float(g.attrs["cell_leakage_power"]) == 0
                continue
            assert g.find("leakage_power") and float(g.attrs["cell_leakage_power"]) >= 0
            for pin in g.find("pin"):
                if pin.attrs["direction"] == "input":
                    assert 0.0005 < float(pin.attrs["capacitance"]) < 0.05, (name, pin.args)
                for tg in pin.find("timing"):
                    if tg.attrs["timing_type"].startswith(("setup", "hold")):
                        continue
                    for tab in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                        i1, i2, rows = table_of(tg.find(tab)[0])
                        assert len(i1) >= 5 and len(i2) >= 5 and len(rows) == len(i1)
                        assert i1[0] == 0.01 and i1[-1] == 1.5
                        assert i2[-1] / i2[0] == pytest.approx(200, rel=1e-3)
                        # more load, more delay / slower edge (at the fastest input slew)
                        assert all(b > a for a, b in zip(rows[0], rows[0][1:])), (name, tab, rows[0])
                    for tab in ("rise_constraint", "fall_constraint"):
                        for cg in tg.find(tab):
                            i1, i2, rows = table_of(cg)
                            assert len(rows) == len(i1) == 3 and all(len(r) == 3 for r in rows)


def test_latch_liberty_has_setup_hold_and_both_arcs(char):
    latches = [n for n, r in char["cells"].items() if r["kind"] == "latch"]
    assert latches, "no latch signed off"
    for name in latches:        # the checked latches' groups: the committed Liberty
        cell = read_liberty(_lib_of(char, name, "tt_025C_1v80")).find("cell", name)[0]
        assert cell.find("latch")
        d = cell.find("pin", "D")[0]
        types = sorted(t.attrs["timing_type"] for t in d.find("timing"))
        assert types == ["hold_falling", "setup_falling"], types
        q = cell.find("pin", "Q")[0]
        types = sorted((t.attrs["related_pin"], t.attrs["timing_type"]) for t in q.find("timing"))
        assert types == [("D", "combinational"), ("GATE", "rising_edge")], types


def _statetable(cell):
    """{(input levels, IQ before): IQ after} of a Liberty statetable ('N' = hold)."""
    st = cell.find("statetable")
    assert len(st) == 1
    ins, nodes = st[0].args[0].split(), st[0].args[1].split()
    assert nodes == ["IQ"]
    rows = [r.split(":") for r in st[0].attrs["table"].replace("\\\n", " ").split(",")]
    out = {}
    for lv, cur, nxt in rows:
        lv, cur, nxt = lv.split(), cur.strip(), nxt.strip()
        assert len(lv) == len(ins) and cur == "-", (lv, cur)
        for q in (0, 1):
            key = (tuple("LH".index(x) for x in lv), q)
            assert key not in out, key                       # no overlapping rows
            out[key] = q if nxt == "N" else "LH".index(nxt)
    assert len(out) == 2 ** (len(ins) + 1)                   # every vector, both states
    return ins, out


def test_celem_liberty_is_a_statetable_cell_that_agrees_with_the_verilog_model(char, tmp_path):
    """The C-element in the Liberty: statetable on IQ, Q = state_function IQ, one negative-unate
    arc per input, leakage per (inputs, held Q).  Its statetable equals the Verilog model:
    iverilog drives the model into each state and then to each vector."""
    from whr import verilog
    from whr.template import Template
    celems = [n for n, r in char["cells"].items() if r["kind"] == "celem"]
    assert celems, "no C-element signed off"
    hd = Template.load(ROOT / "templates" / f"{T}.yaml")
    for corner, path in _libs(char).items():
        lib = read_liberty(path)
        for name in celems:
            info = verilog.cell_info(name, hd)
            ins_v, inv, q = verilog.celem_pins(info)
            cell = lib.find("cell", name)[0]
            ins, table = _statetable(cell)
            assert sorted(ins) == sorted(info.inputs)
            iq = cell.find("pin", "IQ")[0]
            assert iq.attrs["direction"] == "internal" and iq.attrs["internal_node"] == "IQ"
            qp = cell.find("pin", q)[0]
            assert qp.attrs["state_function"] == "IQ" and "function" not in qp.attrs
            arcs = {t.attrs["related_pin"]: t for t in qp.find("timing")}
            assert set(arcs) == set(info.inputs)
            for t in arcs.values():
                assert t.attrs["timing_type"] == "combinational"
                assert t.attrs["timing_sense"] == ("negative_unate" if inv else "positive_unate")
                assert "when" not in t.attrs
            assert {p.attrs["related_pin"] for p in qp.find("internal_power")} == set(info.inputs)
            whens = sorted(g.attrs["when"] for g in cell.find("leakage_power"))
            n = len(info.inputs)
            assert len(whens) == 2 + 2 * (2 ** n - 2) == len(set(whens)), whens
            # Liberty statetable == Python model of the Verilog writer
            for (lv, q0), q1 in table.items():
                env = dict(zip(ins, lv))
                assert verilog.celem_next(info, env, q0) == q1, (name, env, q0)
    # ... and == the Verilog model simulated: per (state, vector) write the state (all inputs to
    # the value that gives it), step one input at a time to the vector, read Q
    for name in celems:
        info = verilog.cell_info(name, hd)
        _, _, q = verilog.celem_pins(info)
        ins, table = _statetable(read_liberty(_libs(char)["tt_025C_1v80"]).find("cell", name)[0])
        tb = ["`timescale 1ns / 1ps", "module tb;"] + [f"    reg {p};" for p in ins] + \
             [f"    wire {q};", f"    {name} u ({', '.join(f'.{p}({p})' for p in ins)}, .{q}({q}));",
              "    initial begin"]
        for k, ((lv, q0), q1) in enumerate(sorted(table.items())):
            write = next(v for v in (0, 1) if table[((v,) * len(ins), 0)] == q0)
            tb.append("        " + " ".join(f"{p} = {write};" for p in ins) + " #1;")
            for p, v in zip(ins, lv):
                tb.append(f"        {p} = {v}; #1;")
            tb.append(f'        $display("ST {k} %b {q1}", {q});')
        tb += ['        $display("TB_DONE");', "        $finish;", "    end", "endmodule", ""]
        (tmp_path / "tb.v").write_text("\n".join(tb))
        (tmp_path / "m.v").write_text("`timescale 1ns / 1ps\n" + verilog.model_text(
            info, libread.read(_libs(char)["tt_025C_1v80"])))
        subprocess.run(["iverilog", "-g2005", "-o", str(tmp_path / "tb.vvp"), str(tmp_path / "m.v"),
                        str(tmp_path / "tb.v")], check=True, capture_output=True, text=True)
        out = subprocess.run(["vvp", "-n", str(tmp_path / "tb.vvp")], check=True, capture_output=True,
                             text=True).stdout
        assert "TB_DONE" in out
        lines = re.findall(r"^ST (\d+) (\S+) (\S+)$", out, re.M)
        assert len(lines) == len(table) and all(a == b for _, a, b in lines), (name, out)


def test_celem_leakage_writes_each_state_without_passing_the_other_one():
    """The transient that writes a C-element leakage state (bench.celem_write) starts with
    every input at the value that sets the held output and moves one input at a time; no
    vector on the way but the last makes every input agree on the other value (that would
    write the other state), and it ends at the state's inputs, for every state of a 2- and
    a 3-input C-element, inverting or not, and for the two states no cell holds."""
    from whr.corners import CORNERS
    c = CORNERS["ss_100C_1v60"]
    for n in (2, 3):
        for inverting in (True, False):
            ins = [chr(ord("A") + k) for k in range(n)]
            s = CellSpec(name="celem_t", netlist=None, ports=ins + ["Q"], inputs=ins, outputs=["Q"],
                         kind="celem", function={}, celem={"inputs": ins, "inverting": inverting})
            ci = bench.celem_info(s)
            states = bench.leak_states(s)
            states += [{**e, "IQ": 1 - e["IQ"]} for e in states if len({e[p] for p in ins}) == 1]
            for st in states:
                pts, t_end = bench.celem_write(s, c, st)
                assert t_end >= bench.CELEM_LEAK_HOLD
                times = sorted({x for p in ins for x, _ in pts[p]})
                level = lambda p, x: [v for tx, v in pts[p] if tx <= x][-1]
                seq = [{p: round(level(p, x) / c.vdd) for p in ins} for x in times]
                w = next(v for v in (0, 1) if bench.celem_out(ci, v) == st["IQ"])
                assert seq[0] == {p: w for p in ins}, (st, seq)
                assert seq[-1] == {p: st[p] for p in ins}, (st, seq)
                assert all(sum(a[p] != b[p] for p in ins) <= 1 for a, b in zip(seq, seq[1:])), (st, seq)
                assert all(set(v.values()) != {1 - w} for v in seq[:-1]), (st, seq)


def test_celem_leakage_state_check_catches_a_state_the_cell_does_not_hold(char, monkeypatch):
    """The C-element leakage writes each state and holds it; a state the cell cannot hold
    (all inputs 0 with Q = 0) must be refused (the output is not at the held level after the
    hold), the true states pass."""
    celems = [n for n, r in char["cells"].items() if r["kind"] == "celem"]
    assert celems, "no C-element signed off"
    s = _spec(char, celems[0])
    c = CORNERS["tt_025C_1v80"]
    good = bench.run_bench(s, c, OUT / "mf_celem_ok", [0.1], [0.001], arc_list=[], func=False)
    assert not good.failed and len(good.leak) == len(bench.leak_states(s))
    real = bench.leak_states

    def flipped(spec):
        return [{**e, "IQ": 1 - e["IQ"]} if len({e[p] for p in spec.inputs}) == 1 else e
                for e in real(spec)]
    monkeypatch.setattr(bench, "leak_states", flipped)
    bad = bench.run_bench(s, c, OUT / "mf_celem_bad", [0.1], [0.001], arc_list=[], func=False)
    assert len(bad.failed) == 2 and all("does not hold" in f for f in bad.failed), bad.failed


def test_committed_liberty_equals_the_regenerated(char):
    """lib/hd272/*.lib are exactly what the characterisation writes from the current cells."""
    mb = multibit(char)
    assert mb, "no multi-bit latch in the library"
    for c, path in _libs(char).items():
        committed = ROOT / "lib" / T / path.name
        assert committed.exists(), committed
        text = committed.read_text()
        for n in mb:        # written by make char-<t> bit by bit: one latch group per bit
            body = text[text.index(f'cell ("{n}")'):]
            body = body[:body.index('\n    cell (') if '\n    cell (' in body else len(body)]
            assert body.count("latch (") == 4 and 'data_in : "D3"' in body, n
        ck = checked(char)
        assert set(mb) < set(ck) and {"whr__hdlat_1", "whr__tmr_1"} <= set(ck), ck
        for n in ck:        # their tables: make char-<t>; here their function and one arc
            assert all(char["cells"][n]["corners"][cn]["resim"]["ok"] for cn in CORNERS), n
        assert without_cells(text, ck) == path.read_text(), f"{committed} is stale (run make char-{T})"
    record_check(T, "Liberty committed", f"{len(_libs(char))} corners equal the regenerated "
                 f"({len(ck)} latches' tables re-simulated, not regenerated)")


def test_opensta_reads_the_committed_liberty_with_the_multibit_latches():
    files = [ROOT / "lib" / T / f"whr_{T}__{c}.lib" for c in CORNERS]
    rc, out = _sta(files)
    assert rc == 0 and not re.search(r"warning|error", out, re.I), out
    n = sum(len(read_liberty(f).find("cell")) for f in files)
    assert f"LIBCELLS {n}" in out, out


# ----------------------------------------------------------------- STA ---------
def _sta(files):
    script = OUT / "sta_read.tcl"
    lines = [f"read_liberty {f}" for f in files]
    lines += ['puts "LIBCELLS [llength [get_lib_cells */*]]"', "exit"]
    script.write_text("\n".join(lines) + "\n")
    p = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                       stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    return p.returncode, p.stdout


def test_opensta_reads_every_liberty_file_cleanly(char):
    files = list(_libs(char).values())
    rc, out = _sta(files)
    assert rc == 0, out
    assert not re.search(r"warning|error", out, re.I), out
    n = sum(len(read_liberty(f).find("cell")) for f in files)
    assert f"LIBCELLS {n}" in out, out
    record_check(T, "OpenSTA reads Liberty", f"{n} cells in {len(files)} files, no warning")


def test_opensta_check_catches_a_broken_file(char):
    bad = OUT / "broken.lib"
    text = _libs(char)["tt_025C_1v80"].read_text()
    bad.write_text(text.replace("values(", "valuez(", 1))
    rc, out = _sta([bad])
    assert re.search(r"warning|error", out, re.I), out


# ----------------------------------------------------------------- re-simulation
def _records(char):
    for name, r in char["cells"].items():
        for c, e in r["corners"].items():
            if "resim_record" in e:
                yield name, c, e


def test_resimulation_within_10_percent_of_the_table(char):
    n = 0
    for name, c, e in _records(char):
        rec = e["resim_record"]
        i1 = bench.axes(1)[0]
        assert rec["slew"] not in i1                       # off the grid
        chk = resim.check(_lib_of(char, name, c), rec)
        assert chk["ok"], (name, c, chk)
        assert all(v["err"] <= resim.RESIM_TOL for v in chk["tables"].values())
        n += 1
    logic = [n_ for n_, r in char["cells"].items() if r["kind"] in ("comb", "latch", "celem", "mlatch")]
    assert n == 2 * len(logic)
    # the C-element's arc is among them (once it is signed off)
    celems = [n_ for n_, r in char["cells"].items() if r["kind"] == "celem"]
    assert all(any(nm == c for nm, _, _ in _records(char)) for c in celems)


def test_halved_delay_fails_the_resimulation_check(char):
    n = 0
    for name, c, e in _records(char):
        rec = e["resim_record"]
        bad = resim.scaled_copy(_lib_of(char, name, c), OUT / f"halved_{name}_{c}.lib", rec, "cell_rise", 0.5)
        chk = resim.check(bad, rec)
        assert not chk["ok"], (name, c, chk)
        assert not chk["tables"]["cell_rise"]["ok"]
        assert chk["tables"]["cell_fall"]["ok"]            # only the damaged table
        n += 1
    assert n
    record_damage("liberty-delay", f"arc re-simulation ({n} arcs, {T} cell_rise x0.5)")


def _latches(char) -> list:
    return sorted(n for n, r in char["cells"].items() if r["kind"] in ("latch", "mlatch"))


def test_committed_latch_leakage_is_the_settled_static_power(char):
    """Every `when` of every latch at both corners against a settled DC operating point of
    the same state (whr.char.bench.leak_latch_dc): the latches whose tables this run writes
    are in the regenerated Liberty (equal to the committed, test above); the ones whose
    tables it keeps (check mode: whr__dmr_1, whr__tmr_1, whr__hdlat_1, the multi-bit latches
    by bit 0's view) have each committed figure within resim.LEAK_TOL of this run's."""
    ck = checked(char)
    latches = _latches(char)
    assert {"whr__dlat_1", "whr__hdlat_1", "whr__mbl4_shared"} <= set(latches) and set(ck) <= set(latches)
    n = 0
    for name in latches:
        for c in CORNERS:
            e = char["cells"][name]["corners"][c]
            if name in ck:
                chk = e["leak_check"]
                assert chk["ok"] and not chk["missing"] and len(chk["states"]) == 6, (name, c, chk)
                n += len(chk["states"])
            else:
                want = e["leakage_when_nW"]
                lib = read_liberty(_libs(char)[c]).find("cell", name)[0]
                have = {g.attrs["when"]: float(g.attrs["value"]) for g in lib.find("leakage_power")}
                assert set(have) == set(want) and len(want) == 6, (name, c)
                assert all(abs(have[w] - want[w]) <= 1e-9 + 1e-6 * want[w] for w in want), (name, c, have, want)
                n += len(want)
    assert n == 6 * len(latches) * len(CORNERS)
    record_check(T, "Liberty leakage settled", f"{n} leakage states of {len(latches)} latches at "
                 f"{len(CORNERS)} corners ({len(ck)} against the committed file within "
                 f"{resim.LEAK_TOL:.0%})")


def _scaled_leak(text: str, cell: str, when: str, factor: float) -> str:
    """The Liberty text with one leakage_power value of one cell multiplied by factor."""
    start = text.index(f'cell ("{cell}")')
    m = re.compile(r'value : (\S+);\n\s*when : "' + re.escape(when) + '";').search(text, start)
    assert m, (cell, when)
    return text[:m.start(1)] + f"{float(m[1]) * factor:.10f}" + text[m.end(1):]


@pytest.mark.parametrize("factor", [1.11, 0.89, 1.09, 0.91])
def test_one_wrong_leakage_state_fails_the_check_alone(char, factor):
    """Check mode: a copy of the committed Liberty with one `when` of one checked latch (each
    in turn; its state of the largest settled figure) just past resim.LEAK_TOL (x1.11, x0.89)
    fails that state alone, every other state of every checked latch at that corner passing;
    just inside (x1.09, x0.91) everything passes."""
    ck = [n for n in checked(char) if n in _latches(char)]
    c = "tt_025C_1v80"
    committed = (ROOT / "lib" / T / _libs(char)[c].name).read_text()
    settled = {n: char["cells"][n]["corners"][c]["leak_check"]["states"] for n in ck}
    planted = []
    for victim in ck:
        when = max(settled[victim], key=lambda w: settled[victim][w]["sim"])
        bad = OUT / f"leak_{victim}_{factor}.lib"
        bad.write_text(_scaled_leak(committed, victim, when, factor))
        failed = []
        for n in ck:
            chk = resim.leak_check(bad, n, {w: v["sim"] for w, v in settled[n].items()})
            failed += [(n, w) for w, v in chk["states"].items() if not v["ok"]]
        if abs(factor - 1) > resim.LEAK_TOL:
            assert failed == [(victim, when)], (victim, failed)
            planted.append(victim)
        else:
            assert failed == [], (victim, failed)
    assert len(ck) >= 5 and (planted == ck or abs(factor - 1) <= resim.LEAK_TOL)
    if planted:
        record_damage("liberty-leakage", f"check-mode leakage against the settled states (one when "
                                         f"x{factor} in each of {len(planted)} latches, {T})")


# ----------------------------------------------------------------- determinism --
def test_liberty_writer_is_deterministic(char, tmp_path):
    """Regenerating from the same results gives the same bytes (no dates, fixed formats),
    and a fresh run of two cells gives byte-identical cell groups to the full run."""
    rep = characterise(T, ["whr__inv_1", "whr__conb_1"], lib_dir=OUT / "det_lib",
                       work=OUT / "det_work", workers=2)
    assert rep["ok"]
    for c in CORNERS:
        small = (OUT / "det_lib" / f"whr_{T}__{c}.lib").read_text()
        full = _libs(char)[c].read_text()
        for cell in ("whr__inv_1", "whr__conb_1"):
            grab = lambda t: re.search(rf'    cell \("{cell}"\) \{{.*?\n    \}}\n', t, re.S)[0]
            assert grab(small) == grab(full), (c, cell)
    # the writer alone, twice, from one set of results
    s = _spec(char, "whr__inv_1")
    c = CORNERS["tt_025C_1v80"]
    res = bench.run_bench(s, c, OUT / "det_bench", *bench.axes(1))
    a = write_liberty(tmp_path / "a.lib", T, c, [s], {s.name: res})
    b = write_liberty(tmp_path / "b.lib", T, c, [s], {s.name: res})
    assert a == b and (tmp_path / "a.lib").read_bytes() == (tmp_path / "b.lib").read_bytes()
    assert not re.search(r"20\d\d-\d\d-\d\d|\d\d:\d\d:\d\d", a)


def test_rc_extraction_is_canonical(char):
    """Magic writes parasitics in hash order; extract.canonical makes the netlists (and so
    the Liberty bytes) repeatable: two more extractions equal the fixture's byte for byte."""
    from whr.char.extract import rc_extract
    cells = [(n, library.load_source(n).KIND not in ("tap", "fill")) for n in char["cells"]]
    # two extractions of one snapshot of the .mag files (other tests may rewrite the
    # sign-off's .mag meanwhile: Magic then cuts tiles differently and R/C change)
    snap = OUT / "mag_snapshot"
    shutil.rmtree(snap, ignore_errors=True)
    shutil.copytree(MAG, snap)
    runs = [rc_extract(cells, snap, OUT / f"rcx_again{k}") for k in (1, 2)]
    assert set(runs[0]) == set(runs[1]) == {n for n, _ in cells}
    for name, path in runs[0].items():
        assert path.read_bytes() == runs[1][name].read_bytes(), name
    tap = (OUT / "work" / "rcx" / "whr__tap_1.spice").read_text()
    assert "R0 VGND VNB 0" in tap and "R1 VPB VPWR 0" in tap          # the wells, shorted


def test_mos_model_subset_equals_the_full_kit_lib(char):
    """whr.spice.model_lines loads only the MOS part of `.lib combined/sky130.lib.spice <corner>`;
    the results must be bit-identical to the full .lib."""
    s = _spec(char, "whr__xor2_1")
    arc = bench.arcs(s)[0]
    outs = {}
    for full in (True, False):
        for c in CORNERS.values():
            r = bench.run_bench(s, c, OUT / f"models_{full}_{c.name}", [0.01, 0.3], [0.001, 0.03], [arc],
                                full_models=full)
            outs[(full, c.name)] = (r.grid, r.leak, r.func["ok"])
    head = (OUT / f"models_False_tt_025C_1v80" / "bench.spice").read_text()
    assert "models_bjt" not in head and "models_fet.spice" in head
    for c in CORNERS:
        assert outs[(True, c)] == outs[(False, c)], c


# ----------------------------------------------------------------- must-fail ---
def test_wrong_function_fails_the_functional_check(char):
    s = _spec(char, "whr__inv_1", function={"Y": "A"})
    r = bench.run_bench(s, CORNERS["tt_025C_1v80"], OUT / "mf_func", *bench.axes(1), arc_list=[])
    assert not r.func["ok"]
    assert all(not c["ok"] for c in r.func["checks"])


def test_wrong_latch_polarity_fails_the_functional_check(char):
    latches = [n for n, r in char["cells"].items() if r["kind"] == "latch"]
    assert latches, "no latch signed off"
    for over in ({"enable": "!GATE", "data_in": "D"}, {"enable": "GATE", "data_in": "!D"}):
        s = _spec(char, latches[0], latch=over)
        r = bench.run_bench(s, CORNERS["ss_100C_1v60"], OUT / "mf_latch", *bench.axes(1), arc_list=[])
        assert not r.func["ok"], over
        # the good description passes the same bench
    s = _spec(char, latches[0])
    r = bench.run_bench(s, CORNERS["ss_100C_1v60"], OUT / "mf_latch_ok", *bench.axes(1), arc_list=[])
    assert r.func["ok"]
    steps = {(c["inputs"]["GATE"], c["inputs"]["D"], c["want"]) for c in r.func["checks"]}
    # transparent 0 and 1; hold of 0 and of 1, each with the data at both values
    assert steps == {(1, 0, 0), (1, 1, 1), (0, 0, 0), (0, 1, 0), (0, 1, 1), (0, 0, 1)}, steps


def _resistive_tie(path, ohm):
    path.write_text(f"* a tie built from resistors\n.subckt rtie VGND VPWR VPB VNB HI LO\n"
                    f"R1 VPWR HI {ohm}\nR2 LO VGND {ohm}\n.ends\n")
    return CellSpec("rtie", path, ["VGND", "VPWR", "VPB", "VNB", "HI", "LO"], [], ["HI", "LO"],
                    "tie", {"HI": "1", "LO": "0"}, devices=0)


def test_weak_tie_fails_and_strong_tie_passes(char):
    OUT.mkdir(parents=True, exist_ok=True)
    c = CORNERS["ss_100C_1v60"]
    weak = bench.run_bench(_resistive_tie(OUT / "rtie_weak.spice", "100k"), c, OUT / "mf_tie_w", [0.1], [0.001])
    strong = bench.run_bench(_resistive_tie(OUT / "rtie_ok.spice", "10k"), c, OUT / "mf_tie_s", [0.1], [0.001])
    assert not weak.func["ok"]                  # 1 uA x 100 kohm = 0.1 V > 2 % of 1.6 V
    assert strong.func["ok"]                    # 10 mV
    assert all(ck["load_A"] == 1e-6 for ck in weak.func["checks"])


def test_filler_fails_the_well_tie_check(char):
    c = CORNERS["tt_025C_1v80"]
    tap = bench.tap_check(_spec(char, "whr__tap_1"), c, OUT / "mf_tap")
    fill = bench.tap_check(_spec(char, "whr__fill_1"), c, OUT / "mf_fill")
    assert tap["ok"] and not fill["ok"], (tap, fill)


# ----------------------------------------------------------------- CLI ---------
def test_cli_bad_template_is_one_line_exit_2():
    p = subprocess.run([sys.executable, "-m", "whr.char", "nokit"], cwd=ROOT,
                       stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    assert p.returncode == 2
    lines = p.stderr.strip().splitlines()
    assert len(lines) == 1 and "nokit" in lines[0] and "template" in lines[0], p.stderr


def test_cli_report_on_disk(char):
    rep = json.loads((OUT / "work" / "char.json").read_text())
    assert rep["ok"] and rep["wall_s"] > 0
    for name, r in rep["cells"].items():
        for e in r["corners"].values():
            assert e["ok"], name


def test_functional_failure_means_exit_1_and_no_liberty(char, monkeypatch, capsys):
    """A cell whose layout does not do what its FUNCTION says: the run reports FAIL, writes
    no Liberty, and the CLI exits 1."""
    from whr.char import run
    real = library.load_source

    def lying(name):
        mod = real(name)
        if mod.__name__.endswith("whr__inv_1"):
            mod.FUNCTION = {"Y": "A"}          # claims a buffer
        return mod
    monkeypatch.setattr(library, "load_source", lying)
    shutil.rmtree(OUT / "mf_lib", ignore_errors=True)
    rep = characterise(T, ["whr__inv_1"], lib_dir=OUT / "mf_lib", work=OUT / "mf_work", workers=2)
    assert not rep["ok"] and rep["liberty"] == {}
    assert not (OUT / "mf_lib").exists()
    for e in rep["cells"]["whr__inv_1"]["corners"].values():
        assert not e["ok"] and e["fails"]
    monkeypatch.setattr(run, "characterise", lambda *a, **k: rep)
    assert run.main([T]) == 1
    assert "FAIL" in capsys.readouterr().out


def test_check_mode_keeps_the_multibit_tables_of_the_committed_liberty():
    """whr.char --multibit=check rewrites lib/<t>/ with the multi-bit latches' groups carried
    over: taking them out and putting them back gives the committed bytes."""
    mb = ["whr__dmr_1", "whr__hdlat_1", "whr__mbl4_shared", "whr__mbl4_slit", "whr__tmr_1"]
    for c in CORNERS:
        text = (ROOT / "lib" / T / f"whr_{T}__{c}.lib").read_text()
        bare = without_cells(text, mb)
        assert not any(f'cell ("{n}")' in bare for n in mb) and 'cell ("whr__dlat_1")' in bare
        assert with_cells_of(bare, text, mb) == text
