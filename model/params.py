"""Loop parameters that the model takes from the block benches."""

from dataclasses import dataclass, field

F_REF = 125e6
N_DIV = 32
F_OUT = F_REF * N_DIV
BOLTZMANN = 1.380649e-23


class ModelError(ValueError):
    """A parameter set or a model input that cannot give a figure."""


@dataclass(frozen=True)
class Element:
    """One resistor or capacitor of the filter network, between nodes a and b."""

    name: str
    kind: str
    a: str
    b: str
    value: float

    def __post_init__(self):
        if self.kind not in ("R", "C"):
            raise ModelError(f"{self.name}: element kind must be R or C, not {self.kind!r}")
        if not (self.value > 0 and self.value < float("inf")):
            raise ModelError(f"{self.name}: value {self.value!r} must be positive and finite")
        if self.a == self.b:
            raise ModelError(f"{self.name}: both ends on node {self.a}")


@dataclass(frozen=True)
class Filter:
    """The loop filter as a network: the pump drives `source`, the oscillator reads `output`."""

    elements: tuple
    source: str = "in"
    output: str = "vctrl"
    ground: str = "vss"

    def __post_init__(self):
        if not self.elements:
            raise ModelError("the filter holds no element")
        nodes = {node for element in self.elements for node in (element.a, element.b)}
        for node in (self.source, self.output, self.ground):
            if node not in nodes:
                raise ModelError(f"the filter does not reach node {node}")

    def nodes(self):
        """Every node but ground, source and output first."""
        ends = [self.source] if self.output == self.source else [self.source, self.output]
        rest = sorted({n for e in self.elements for n in (e.a, e.b)} - {self.ground, *ends})
        return ends + rest

    def resistors(self):
        return [element for element in self.elements if element.kind == "R"]

    def with_loads(self, loads):
        """The same network with extra capacitors to ground: {node: farad}."""
        extra = tuple(Element(f"load_{node}", "C", node, self.ground, value) for node, value in loads.items() if value > 0)
        return Filter(self.elements + extra, self.source, self.output, self.ground)


@dataclass(frozen=True)
class LoopParameters:
    """Small-signal loop: effective pump current (A), Kvco (Hz/V) and the loaded filter."""

    icp: float
    kvco: float
    filter: Filter
    n: int = N_DIV
    f_ref: float = F_REF
    temperature: float = 300.15
    notes: dict = field(default_factory=dict, compare=False)

    def __post_init__(self):
        for name in ("icp", "kvco", "f_ref", "temperature"):
            value = getattr(self, name)
            if not (value > 0 and value < float("inf")):
                raise ModelError(f"{name} = {value!r} must be positive and finite")
        if self.n < 1:
            raise ModelError(f"divider ratio {self.n} must be one or more")

    @property
    def f_out(self):
        return self.f_ref * self.n
