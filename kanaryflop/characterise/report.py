"""reports/characterise.md from the characterisation dictionary.

The papers' 0.13 um figures (shared/reference: Keane et al., DAC 2006; Kim et al., TVLSI 2007)
appear only in a separate column headed "0.13 um context". They are a different process and are
no pass mark: the SKY130 figures stand on their own.
"""
from __future__ import annotations

from pathlib import Path

CONTEXT = "0.13 um context"

# Keane et al. 2006, sec. 3.2 and 4.1: P:N 1.5 at 0.2 V (slightly less at 0.3 V); 2.5 at 1.2 V.
PAPER_PN = {"0.2": "1.5 (0.2 V)", "0.3": "slightly < 1.5 (0.3 V)", "1.8": "2.5 (nominal 1.2 V)"}
# Keane et al. 2006, Table 1 (1+alpha) and Table 2 (measured 2-stack factor).
PAPER_STACK = {
    ("n", "0.2"): "1+a 2.259, k2 2.25 (0.2 V)",
    ("p", "0.2"): "1+a 2.428, k2 2.4 (0.2 V)",
    ("n", "0.3"): "1+a 2.413, k2 2.44 (0.3 V)",
    ("p", "0.3"): "1+a 2.707, k2 2.64 (0.3 V)",
    ("n", "1.8"): "1+a 1.6 (DC fit, 1.2 V)",
    ("p", "1.8"): "1+a 2.1 (DC fit, 1.2 V)",
}
# Kim et al. 2007, sec. III-B: nfet current per width is highest at L 0.55 um (2.5x L_min 0.12 um)
# in subthreshold; at superthreshold the minimum L is best.
PAPER_L = {"0.2": "best L 0.55 um, 2.5x L_min (subthreshold)",
           "0.3": "best L 0.55 um, 2.5x L_min (subthreshold)",
           "1.8": "best L = L_min (superthreshold)"}


def _polarity(dev: str) -> str:
    return "p" if dev.startswith("pfet") else "n"


def _ctx(table: dict, key) -> str:
    return table.get(key, "-")


def markdown(rep: dict) -> str:
    out = ["# SKY130 sizing characterisation", "",
           f"Models: `{rep['models']['library']}` ({rep['models']['kind']}); "
           f"{rep['models']['simulator']}. {rep['simulations']} simulations.", "",
           "The right-hand column quotes the 0.13 um papers in shared/reference for context "
           "only: another process, not a pass mark. The 1.8 V rows are set against the papers' "
           "nominal 1.2 V figures.", ""]
    m = rep["method"]
    out += ["## Method", ""] + [f"- {k}: {v}" for k, v in m.items()] + [""]

    out += ["## Balanced P:N width ratio (inverter chain)", "",
            f"| corner | T (C) | VDD (V) | pair | Wp/Wn | t_rise | t_fall | mismatch | {CONTEXT} |",
            "|---|---|---|---|---|---|---|---|---|"]
    for c, cr in rep["corners"].items():
        for v, e in cr["supplies"].items():
            for pair, d in e["pn_detail"].items():
                if d["ratio"] is None:
                    out.append(f"| {c} | {cr['temp_c']:g} | {v} | {pair} | none | - | - | - | "
                               f"{_ctx(PAPER_PN, v)} |")
                    continue
                flag = "" if d.get("balanced", True) else " (not balanced)"
                out.append(f"| {c} | {cr['temp_c']:g} | {v} | {pair} | {d['ratio']:.5g}{flag} | "
                           f"{_t(d['t_rise_s'])} | {_t(d['t_fall_s'])} | {d['mismatch']:.3%} | "
                           f"{_ctx(PAPER_PN, v)} |")
    notes = [f"- {c} {v} V {pair}: {d['note']}" for c, cr in rep["corners"].items()
             for v, e in cr["supplies"].items() for pair, d in e["pn_detail"].items()
             if not d.get("balanced", True)]
    if notes:
        out += ["", "Points without a balanced ratio (the best ratio found is listed; "
                "`kanaryflop.sizing.pn_ratio` refuses them):", ""] + notes
    out += ["", "## Stack factors k_n = I_single / I_stack(n), fit k_n = 1 + alpha (n-1)", "",
            f"| corner | VDD (V) | device | k2 | k3 | k4 | alpha | 1+alpha | RMS residual | "
            f"naive k4 | {CONTEXT} |",
            "|---|---|---|---|---|---|---|---|---|---|---|"]
    for c, cr in rep["corners"].items():
        for v, e in cr["supplies"].items():
            for dev, s in e["stack"].items():
                out.append(f"| {c} | {v} | {dev} | {s['k2']:.3f} | {s['k3']:.3f} | "
                           f"{s['k4']:.3f} | {s['alpha']:.3f} | {1 + s['alpha']:.3f} | "
                           f"{s['residual']:.3f} | 4 | {_ctx(PAPER_STACK, (_polarity(dev), v))} |")
    rows = [(c, v, dev, st) for c, cr in rep["corners"].items()
            for v, e in cr["supplies"].items() for dev, st in e.get("nfet_l_study", {}).items()]
    if rows:
        ls = rows[0][3]["l_um"]
        out += ["", "## nfet current per width versus L (reverse short-channel study)", "",
                "Current per um of width relative to the minimum L (absolute at L min in "
                "uA/um).", "",
                "| corner | VDD (V) | device | I/W at L min (uA/um) | "
                + " | ".join(f"L {l:g}" for l in ls) + f" | best L (um) | {CONTEXT} |",
                "|---|---|---|---|" + "---|" * len(ls) + "---|---|"]
        for c, v, dev, st in rows:
            out.append(f"| {c} | {v} | {dev} | {st['i_per_w_ua_per_um'][0]:.4g} | "
                       + " | ".join(f"{x:.3f}" for x in st["relative_to_min_l"])
                       + f" | {st['best_l_um']:g} | {_ctx(PAPER_L, v)} |")
    return "\n".join(out) + "\n"


def _t(s: float) -> str:
    for unit, f in (("ps", 1e-12), ("ns", 1e-9), ("us", 1e-6), ("ms", 1e-3)):
        if s < 1000 * f:
            return f"{s / f:.4g} {unit}"
    return f"{s:.4g} s"


def write_markdown(rep: dict, path: Path) -> None:
    Path(path).write_text(markdown(rep))
