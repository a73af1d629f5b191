"""Uniform RC ladders driven from one end or from both, and the closed forms of their moments."""

import sys
from dataclasses import dataclass
from pathlib import Path

from knownpad.bench import environment

DRIVES = ("one", "both")

# the fixed list of the own checks: every ladder is kept, whether its model passes or misses
RESISTANCE_OHM = 2000.0
CAPACITANCE_F = 0.25e-12
SECTIONS = (1, 2, 5, 20, 200)


class LadderError(Exception):
    pass


@dataclass(frozen=True)
class Ladder:
    """n T sections (R/2n, C/n to ground, R/2n); with drive "both" the far end is tied back to the driving point."""

    sections: int
    drive: str
    resistance: float = RESISTANCE_OHM
    capacitance: float = CAPACITANCE_F

    def __post_init__(self):
        if self.drive not in DRIVES:
            raise LadderError(f"drive must be one or both, not {self.drive}")
        if not isinstance(self.sections, int) or self.sections < 1:
            raise LadderError(f"a ladder needs one section or more, not {self.sections}")
        if not (self.resistance > 0 and self.capacitance > 0):
            raise LadderError("resistance and capacitance must be above zero")

    @property
    def name(self):
        return f"ladder_{self.drive}_{self.sections}"

    @property
    def drive_words(self):
        return "one end" if self.drive == "one" else "both ends"

    @property
    def sinks(self):
        return [f"g{k}" for k in range(1, self.sections + 1)]

    @property
    def resistors(self):
        half = self.resistance / (2 * self.sections)
        last = "far" if self.drive == "one" else "in"
        ends = ["in"] + [f"j{k}" for k in range(1, self.sections)] + [last]
        elements = []
        for k, sink in enumerate(self.sinks):
            elements += [(ends[k], sink, half), (sink, ends[k + 1], half)]
        return elements

    @property
    def capacitors(self):
        return [(sink, self.capacitance / self.sections) for sink in self.sinks]

    def deck(self):
        return environment().get_template("ladder.spice.j2").render(ladder=self)

    # closed forms of the discrete ladder; each tends to the distributed line as n grows
    def y1(self):
        return self.capacitance

    def effective_resistance(self):
        """R_eff = -y2/y1^2: Rg/3 (1 + 1/2n^2) from one end and Rg/12 (1 + 2/n^2) from both."""
        excess = 1 / (2 * self.sections ** 2) if self.drive == "one" else 2 / self.sections ** 2
        return distributed_resistance(self.resistance, self.drive) * (1 + excess)

    def y2(self):
        return -self.effective_resistance() * self.y1() ** 2

    def y3(self):
        n2 = self.sections ** 2
        if self.drive == "one":
            shape = (8 * n2 ** 2 + 5 * n2 + 2) / (60 * n2 ** 2)
        else:
            shape = (2 * n2 ** 2 + 5 * n2 + 8) / (240 * n2 ** 2)
        return self.resistance ** 2 * self.capacitance ** 3 * shape

    def limit(self):
        return distributed_resistance(self.resistance, self.drive)


def gate_resistance(sheet_ohm, width, fingers, length):
    """Rg = R_sheet x W / (N x L) (Implementation Technology, Section 6.2.3.2)."""
    if not (sheet_ohm > 0 and width > 0 and fingers >= 1 and length > 0):
        raise LadderError("sheet resistance, width, finger count and length must be above zero")
    return sheet_ohm * width / (fingers * length)


def distributed_resistance(rg, drive):
    """Effective resistance of a distributed gate: Rg/3 from one end, Rg/12 from both ends."""
    if drive not in DRIVES:
        raise LadderError(f"drive must be one or both, not {drive}")
    return rg / 3 if drive == "one" else rg / 12


def fixed_list():
    return [Ladder(sections, drive) for drive in DRIVES for sections in SECTIONS]


def write_cases(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = []
    for ladder in fixed_list():
        path = folder / f"{ladder.name}.spice"
        path.write_text(ladder.deck())
        paths.append(path)
    return paths


if __name__ == "__main__":
    for written in write_cases(sys.argv[1] if len(sys.argv) > 1 else "tests/cases"):
        print(f"wrote {written}")
