"""Integration: the committed reports/characterise.json agrees with fresh, independent ngspice runs.

Each check writes its own small deck (not the characteriser's) and runs ngspice in batch mode.
"""
from __future__ import annotations

import json
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from kanaryflop import simlog, sizing
from kanaryflop.tech import sky130 as tech

ROOT = Path(__file__).resolve().parent.parent
REPORT = ROOT / "reports" / "characterise.json"
NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

def _require_ngspice():
    """A check that cannot run fails: ngspice and the kit's models must be there."""
    if shutil.which("ngspice") is None or not tech.NGSPICE_LIB.exists():
        pytest.fail(f"ngspice or the SKY130 models ({tech.NGSPICE_LIB}) are not installed: "
                    "this test cannot run (`make tools` says what is missing)")


@pytest.fixture
def ngspice_available():
    _require_ngspice()


needs_ngspice = pytest.mark.usefixtures("ngspice_available")


@pytest.fixture(scope="module")
def report():
    return json.loads(REPORT.read_text())


def run_deck(tmp: Path, deck: str) -> str:
    tmp.mkdir(parents=True, exist_ok=True)
    tech.spiceinit(tmp)
    (tmp / "t.cir").write_text(deck)
    simlog.record("tests.run_deck")
    p = subprocess.run(["ngspice", "-b", "t.cir"], cwd=tmp, capture_output=True, text=True,
                       timeout=120, env={**__import__("os").environ, "OMP_NUM_THREADS": "1"})
    out = p.stdout + p.stderr
    assert "could not find a valid modelname" not in out
    return out


def value(out: str, name: str) -> float:
    m = re.search(rf"^{name}\s*=\s*({NUM})", out, re.M | re.I)
    assert m, f"{name} not in ngspice output:\n{out[-3000:]}"
    return float(m.group(1))


def test_schema(report):
    assert set(report["corners"]) == set(tech.CORNERS)
    assert report["simulations"] > 0 and "wall_s" not in report   # run times: the benchmark
    assert "sky130.lib.spice" in report["models"]["library"]
    for c, cr in report["corners"].items():
        assert cr["temp_c"] == tech.CORNER_TEMPS[c]
        e = cr["supplies"]["1.8"]
        assert e["pn_ratio"]["pfet_01v8_hvt/nfet_01v8"] > 0
        for dev in ("nfet_01v8", "pfet_01v8_hvt"):
            s = e["stack"][dev]
            assert {"k2", "k3", "k4", "alpha", "residual"} <= set(s)
            assert 1 < s["k2"] < s["k3"] < s["k4"]
        for d in e["pn_detail"].values():
            assert d["mismatch"] < 0.01


@pytest.mark.long
@needs_ngspice
def test_inverter_chain_balanced_at_reported_ratio(report, tmp_path):
    e = report["corners"]["tt"]["supplies"]["1.8"]
    pair = "pfet_01v8_hvt/nfet_01v8"
    r = e["pn_ratio"][pair]
    d = e["pn_detail"][pair]
    assert d["wp_um"] / d["wn_um"] == pytest.approx(r, rel=1e-4)
    th, trf, step = d["tran"]["thalf_s"], d["tran"]["trf_s"], d["tran"]["maxstep_s"]
    lines = [f'.lib "{tech.NGSPICE_LIB}" tt', ".temp 25",
             ".subckt inv a y vp vn",
             f"XP y a vp vp sky130_fd_pr__pfet_01v8_hvt w={d['wp_um']:.6g} l=0.15",
             f"XN y a vn vn sky130_fd_pr__nfet_01v8 w={d['wn_um']:.6g} l=0.15",
             ".ends inv", "Vdd vdd 0 1.8",
             f"Vin n0 0 pulse(0 1.8 {th:g} {trf:g} {trf:g} {th:g} {2 * th:g})"]
    lines += [f"X{k} n{k - 1} n{k} vdd 0 inv" for k in range(1, 9)]
    lines += [".control", f"tran {step:g} {3 * th + 2 * trf:g} 0 {step:g}",
              "meas tran trise trig v(n3) val=0.9 fall=1 targ v(n4) val=0.9 rise=1",
              "meas tran tfall trig v(n3) val=0.9 rise=1 targ v(n4) val=0.9 fall=1",
              ".endc", ".end"]
    out = run_deck(tmp_path, "* chain\n" + "\n".join(lines) + "\n")
    tr, tf = value(out, "trise"), value(out, "tfall")
    assert tr > 0 and tf > 0
    assert abs(tr - tf) / (0.5 * (tr + tf)) < 0.01
    # and the ratio matters: the textbook 2:1 is far from balanced with hvt pfets
    assert r > 2.5


@pytest.mark.long
@needs_ngspice
@pytest.mark.parametrize("dev,n", [("nfet_01v8", 2), ("pfet_01v8_hvt", 3)])
def test_stack_point(report, tmp_path, dev, n):
    s = report["corners"]["tt"]["supplies"]["1.8"]["stack"][dev]
    w, l = s["w_um"], s["l_um"]
    model = tech.model_name(dev)
    lines = [f'.lib "{tech.NGSPICE_LIB}" tt', ".temp 25", "Vdd vdd 0 1.8"]
    # single device and an n-stack, all gates on
    if dev.startswith("n"):
        lines += ["V1 d1 0 1.8", f"XA d1 vdd 0 0 {model} w={w} l={l}", "Vn dn 0 1.8"]
        nodes = ["dn"] + [f"m{m}" for m in range(1, n)] + ["0"]
        lines += [f"XS{m} {nodes[m]} vdd {nodes[m + 1]} 0 {model} w={w} l={l}" for m in range(n)]
    else:
        lines += ["V1 s1 0 1.8", f"XA 0 0 s1 vdd {model} w={w} l={l}", "Vn sn 0 1.8"]
        nodes = ["sn"] + [f"m{m}" for m in range(1, n)] + ["0"]
        lines += [f"XS{m} {nodes[m + 1]} 0 {nodes[m]} vdd {model} w={w} l={l}" for m in range(n)]
    lines += [".control", "op", "print i(V1) i(Vn)", ".endc", ".end"]
    out = run_deck(tmp_path, "* stack\n" + "\n".join(lines) + "\n")
    k = value(out, r"i\(v1\)") / value(out, r"i\(vn\)")
    assert k == pytest.approx(s[f"k{n}"], rel=0.01)
    # the fitted factor is close to the measured one and far from the textbook n
    fitted = sizing.stack_factor(dev, n, corner="tt", supply=1.8, path=REPORT)
    assert fitted == pytest.approx(1 + s["alpha"] * (n - 1))
    assert abs(fitted - k) < abs(n - k)


def test_the_resimulation_fails_where_ngspice_or_the_models_are_missing(monkeypatch, tmp_path):
    """A check that cannot run fails (issue 32): the independent P:N and stack re-simulations
    need ngspice and the kit's models through the fixture that fails without either (and
    tests/conftest.py fails any test that did not run)."""
    resim = [test_inverter_chain_balanced_at_reported_ratio, test_stack_point]
    for t in resim:
        assert any(m.name == "usefixtures" and "ngspice_available" in m.args
                   for m in t.pytestmark), t.__name__
    with monkeypatch.context() as m:
        m.setenv("PATH", str(tmp_path))                   # no ngspice on it
        with pytest.raises(pytest.fail.Exception, match="cannot run"):
            _require_ngspice()
    with monkeypatch.context() as m:
        m.setattr(tech, "NGSPICE_LIB", tmp_path / "sky130.lib.spice")   # no models there
        with pytest.raises(pytest.fail.Exception, match="cannot run"):
            _require_ngspice()
    _require_ngspice()                                    # this machine has both


def test_sizing_reads_report():
    r = sizing.pn_ratio(path=REPORT)
    rep = json.loads(REPORT.read_text())
    assert r == rep["corners"]["tt"]["supplies"]["1.8"]["pn_ratio"]["pfet_01v8_hvt/nfet_01v8"]
    a = rep["corners"]["ss"]["supplies"]["1.8"]["stack"]["nfet_01v8"]["alpha"]
    assert sizing.stack_factor("nfet_01v8", 4, corner="ss", path=REPORT) == pytest.approx(1 + 3 * a)
    assert sizing.stack_factor("nfet_01v8", 4, naive=True, path=REPORT) == 4.0
    with pytest.raises(sizing.SizingError, match="corner 'xx'"):
        sizing.pn_ratio(corner="xx", path=REPORT)
    with pytest.raises(sizing.SizingError, match="supply 1.1 V"):
        sizing.pn_ratio(supply=1.1, path=REPORT)


def test_sizing_missing_report(tmp_path):
    with pytest.raises(sizing.SizingError, match="make characterise"):
        sizing.pn_ratio(path=tmp_path / "nope.json")


def test_sizing_refuses_unbalanced_point(tmp_path):
    rep = {"corners": {"ff": {"temp_c": -40.0, "supplies": {"0.3": {
        "pn_ratio": {"pfet_01v8_hvt/nfet_01v8": 7.1},
        "pn_detail": {"pfet_01v8_hvt/nfet_01v8": {"balanced": False, "mismatch": 0.016,
                                                   "note": "no balanced ratio"}},
        "stack": {}}}}}}
    p = tmp_path / "characterise.json"
    p.write_text(json.dumps(rep))
    with pytest.raises(sizing.SizingError, match="no balanced P:N ratio"):
        sizing.pn_ratio(corner="ff", supply=0.3, path=p)


# --- the report's key: kept while its inputs are unchanged --------------------------------------

def test_committed_report_is_the_current_inputs(report):
    """The committed report was computed from today's specs, code and kit models (the cells are
    sized from it, and `make` keeps it rather than re-simulating while its key holds)."""
    from kanaryflop import spec
    from kanaryflop.characterise import run
    cfg = spec.configuration(spec.load_specs())
    assert report["key"] == run.report_key(cfg)


def test_report_key_follows_every_input(monkeypatch):
    """One supply more, one corner fewer, the simulator's version or one corner's model text
    changed: each gives another key."""
    from kanaryflop import keys, spec
    from kanaryflop.characterise import run
    cfg = spec.configuration(spec.load_specs())
    base = run.report_key(cfg)
    assert run.report_key(cfg) == base
    assert run.report_key(cfg, supplies=(*cfg.supplies, 1.5)) != base
    assert run.report_key(cfg, corners=cfg.corners[:-1]) != base
    with monkeypatch.context() as m:
        m.setattr(run, "ngspice_version", lambda: "ngspice-0")
        assert run.report_key(cfg) != base
    models = keys.models
    with monkeypatch.context() as m:
        m.setattr(keys, "models", lambda c: models(c) + ("x" if c == cfg.corners[-1] else ""))
        assert run.report_key(cfg) != base
    assert run.report_key(cfg) == base


def test_a_current_report_is_kept_and_a_stale_one_refused(tmp_path, monkeypatch):
    """`kanaryflop characterise` keeps a report whose key is the current inputs' (no simulation),
    and with --force or KANARYFLOP_NOCACHE=1, or a key one character off, it does not keep it
    (it re-simulates: stopped here at the first simulation)."""
    import argparse
    from kanaryflop.characterise import run
    out = tmp_path / "out"
    out.mkdir()
    text = REPORT.read_text()
    (out / "characterise.json").write_text(text)
    args = argparse.Namespace(specs=None, supplies=None, corners=None, jobs=1, out=out,
                              work=tmp_path / "work", force=False)
    log = tmp_path / "sims.log"
    monkeypatch.setenv(simlog.ENV, str(log))
    assert run.run(args) == 0
    assert (out / "characterise.json").read_text() == text and not log.exists()

    class Simulated(Exception):
        pass

    def refuse(*a, **k):
        raise Simulated

    monkeypatch.setattr(run, "characterise", refuse)
    for force, env, key_off in ((True, "", False), (False, "1", False), (False, "", True)):
        monkeypatch.setenv("KANARYFLOP_NOCACHE", env)
        data = json.loads(text)
        if key_off:
            data["key"] = data["key"][:-1] + ("1" if data["key"][-1] == "0" else "0")
        (out / "characterise.json").write_text(json.dumps(data))
        args.force = force
        with pytest.raises(Simulated):
            run.run(args)
