"""Transistor-level description of a cell, and its SPICE/CDL writer."""
from __future__ import annotations

from dataclasses import dataclass, field

from kanaryflop.tech import sky130 as tech


@dataclass(frozen=True)
class Device:
    """One transistor. Widths and lengths in nm; ``nf`` fingers of ``w`` each."""
    name: str
    device: str          # key of tech.DEVICES, e.g. "nfet_01v8"
    d: str
    g: str
    s: str
    b: str
    w: int
    l: int = 150
    nf: int = 1

    @property
    def polarity(self) -> str:
        return tech.DEVICES[self.device][0]


@dataclass
class Topology:
    """A cell as a schematic.

    ``inputs``/``outputs`` are signal pins in the kit's order; ``function`` maps each output to a
    Python boolean expression over the inputs (the same text, with Verilog operators, drives the
    behavioural model).

    A sequential cell names its family in ``sequential`` (razor_ff, razor_ff_reset,
    transition_detector_ff, double_sampling_ff, canary_ff, sticky_error_latch: the reference
    models of :mod:`kanaryflop.schematic.behaviour`) and its internal timing parameters in
    ``timing`` (seconds: ``window`` for the transition detector, ``canary_delay`` for the
    canary); its sign-off sequence is then :attr:`test_vectors`.
    """
    cell: str
    inputs: list[str]
    outputs: list[str]
    devices: list[Device] = field(default_factory=list)
    function: dict[str, str] = field(default_factory=dict)
    supplies: tuple[str, ...] = ("VGND", "VNB", "VPB", "VPWR")
    sequential: str = ""         # "" for combinational cells, else the sequential kind
    timing: dict[str, float] = field(default_factory=dict)   # the family's internal delays, s

    @property
    def ports(self) -> list[str]:
        return [*self.inputs, *self.supplies, *self.outputs]

    @property
    def test_vectors(self):
        """The sign-off sequence (a callable returning pex_sim vectors with expectations from the
        family's reference model) of a sequential cell; None for a combinational one."""
        if not self.sequential:
            return None
        from kanaryflop.schematic import behaviour
        return lambda: behaviour.topology_vectors(self)

    def add(self, dev: Device) -> None:
        if any(d.name == dev.name for d in self.devices):
            raise ValueError(f"{self.cell}: duplicate device {dev.name}")
        self.devices.append(dev)

    def nets(self) -> set[str]:
        return {n for d in self.devices for n in (d.d, d.g, d.s, d.b)}

    def spice(self) -> str:
        """Subcircuit with X-lines and full sky130_fd_pr model names (the style netgen matches)."""
        lines = [f".subckt {self.cell} {' '.join(self.ports)}"]
        for d in self.devices:
            for f in range(d.nf):
                suffix = f"_{f}" if d.nf > 1 else ""
                lines.append(
                    f"X{d.name}{suffix} {d.d} {d.g} {d.s} {d.b} {tech.model_name(d.device)} "
                    f"w={d.w / 1000:g} l={d.l / 1000:g}")
        lines.append(f".ends {self.cell}")
        return "\n".join(lines) + "\n"

    def evaluate(self, values: dict[str, int]) -> dict[str, int]:
        """Output values of a combinational cell for one input vector."""
        env = {k: bool(v) for k, v in values.items()}
        return {o: int(bool(eval(expr, {"__builtins__": {}}, env)))
                for o, expr in self.function.items()}
