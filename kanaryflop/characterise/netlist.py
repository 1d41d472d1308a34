"""The characterisation deck of one corner: inverter chains, device stacks, nfet L study.

Everything the search alters is a global ``.param`` (supply, chain widths, input timing), so a
run at a new point is ``alterparam`` + ``reset`` inside the loaded session. Devices are X-lines
with the kit's full names (sky130_fd_pr__nfet_01v8) and w=/l= in um.
"""
from __future__ import annotations

from dataclasses import dataclass, field

from kanaryflop.spec import DevicePair
from kanaryflop.tech import sky130 as tech

CHAIN_STAGES = 8          # equal inverters; stage MEASURE_STAGE is measured (a middle one)
MEASURE_STAGE = 4         # delay from node c{i}_3 to c{i}_4
CHAIN_WN = 0.42           # um, nfet width of every chain inverter
STACK_W = 0.42            # um, width of every device in a stack (nfet and pfet alike)
STUDY_W = 1.0             # um, nfet width in the L study (current reported per um)
L_MIN = {d: v[1] / 1000 for d, v in tech.DEVICES.items()}   # um
STACK_N = (1, 2, 3, 4)


def um(v: float) -> str:
    return f"{v:.6g}"


@dataclass
class Deck:
    corner: str
    pairs: list[DevicePair]
    stack_devices: list[str]
    l_study: dict[str, list[float]] = field(default_factory=dict)   # device -> L list (um)
    chain_wn: float = CHAIN_WN
    stack_w: float = STACK_W
    study_w: float = STUDY_W

    # names used by the driver
    @staticmethod
    def wp_param(i: int) -> str:
        return f"wp_{i}"

    @staticmethod
    def wn_param(i: int) -> str:
        return f"wn_{i}"

    @staticmethod
    def node(i: int, k: int) -> str:
        return f"c{i}_{k}"

    @staticmethod
    def stack_source(j: int, n: int) -> str:
        return f"vst_{j}_{n}"

    @staticmethod
    def study_source(j: int, m: int) -> str:
        return f"vls_{j}_{m}"

    def text(self, vdd: float = 1.8, ratio: float = 2.0) -> str:
        temp = tech.CORNER_TEMPS[self.corner]
        lines = [
            f"* kanaryflop characterisation deck, corner {self.corner}, {temp:g} C",
            f'.lib "{tech.NGSPICE_LIB}" {self.corner}',
            f".temp {temp:g}",
            f".param vdd={vdd:g} thalf=1n trf=20p",
            "Vdd vdd 0 {vdd}",
            "Vin cin 0 pulse(0 {vdd} {thalf} {trf} {trf} {thalf} {2*thalf})",
        ]
        # inverter chains, one per device pair, all driven by the same input
        for i, p in enumerate(self.pairs):
            lu, ld = L_MIN[p.pull_up], L_MIN[p.pull_down]
            lines += [
                f"* chain {i}: {p.key}",
                f".param wn_{i}={um(self.chain_wn)} {self.wp_param(i)}={um(self.chain_wn * ratio)}",
                f".subckt kf_inv_{i} a y vp vn",
                f"XP y a vp vp {tech.model_name(p.pull_up)} w={{wp_{i}}} l={um(lu)}",
                f"XN y a vn vn {tech.model_name(p.pull_down)} w={{wn_{i}}} l={um(ld)}",
                f".ends kf_inv_{i}",
            ]
            prev = "cin"
            for k in range(1, CHAIN_STAGES + 1):
                lines.append(f"Xc{i}_{k} {prev} {self.node(i, k)} vdd 0 kf_inv_{i}")
                prev = self.node(i, k)
        # stacks: n equal devices in series, all gates on, drain at VDD (nfet) / 0 (pfet)
        for j, dev in enumerate(self.stack_devices):
            pol, lmin = tech.DEVICES[dev][0], L_MIN[dev]
            lines.append(f"* stacks {j}: {dev}")
            for n in STACK_N:
                src = self.stack_source(j, n)
                top = f"st{j}_{n}_t"
                if pol == "n":      # source V at the drain: drain -> ... -> gnd
                    lines.append(f"{src} {top} 0 {{vdd}}")
                    nodes = [top] + [f"st{j}_{n}_{m}" for m in range(1, n)] + ["0"]
                    for m in range(n):
                        lines.append(f"XS{j}_{n}_{m} {nodes[m]} vdd {nodes[m + 1]} 0 "
                                     f"{tech.model_name(dev)} w={um(self.stack_w)} l={um(lmin)}")
                else:               # source V at the source: vdd -> ... -> drain at gnd
                    lines.append(f"{src} {top} 0 {{vdd}}")
                    nodes = [top] + [f"st{j}_{n}_{m}" for m in range(1, n)] + ["0"]
                    for m in range(n):
                        # X d g s b: the node nearer the supply is the source
                        lines.append(f"XS{j}_{n}_{m} {nodes[m + 1]} 0 {nodes[m]} vdd "
                                     f"{tech.model_name(dev)} w={um(self.stack_w)} l={um(lmin)}")
        # nfet current versus L (gate = drain = VDD)
        for j, (dev, ls) in enumerate(self.l_study.items()):
            lines.append(f"* L study {j}: {dev}")
            for m, l in enumerate(ls):
                src = self.study_source(j, m)
                lines.append(f"{src} ls{j}_{m} 0 {{vdd}}")
                lines.append(f"XL{j}_{m} ls{j}_{m} vdd 0 0 {tech.model_name(dev)} "
                             f"w={um(self.study_w)} l={um(l)}")
        lines.append(".end")
        return "\n".join(lines) + "\n"
