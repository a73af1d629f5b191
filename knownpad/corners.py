"""Corners and the choice of the kit's Liberty header for each."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

from knownpad.kit import PAD, KitError, kit_dir, liberty_dir, models


@dataclass(frozen=True)
class Corner:
    process: str
    temp: float


@dataclass(frozen=True)
class HeaderName:
    path: Path
    process_n: str
    process_p: str
    temp: float
    vccd: float
    vddio: float
    nointpwr: bool


def _name_voltage(text):
    whole, fraction = text.split("v")
    return float(f"{whole}.{fraction}")


def _name_temp(text):
    return -float(text[1:]) if text.startswith("n") else float(text)


def header_names(pad=PAD, kit="sky130"):
    folder = liberty_dir(pad, kit)
    pattern = re.compile(
        re.escape(pad)
        + r"_(?P<n>[a-z]+)_(?P<p>[a-z]+)_(?P<temp>n?\d+)C"
        + r"_(?P<vccd>\d+v\d+)_(?P<vddio>\d+v\d+)(?P<nointpwr>_nointpwr)?\.lib")
    names = []
    for path in sorted(folder.glob(f"{pad}_*.lib")):
        match = pattern.fullmatch(path.name)
        if match is None:
            raise KitError(f"Liberty name {path.name} in {folder} does not follow "
                           f"{pad}_<proc>_<proc>_<temp>C_<vccd>_<vddio>.lib")
        names.append(HeaderName(
            path=path,
            process_n=match["n"],
            process_p=match["p"],
            temp=_name_temp(match["temp"]),
            vccd=_name_voltage(match["vccd"]),
            vddio=_name_voltage(match["vddio"]),
            nointpwr=match["nointpwr"] is not None))
    if not names:
        raise KitError(f"no Liberty for pad {pad} in kit {kit} ({folder})")
    return names


def model_sections(kit="sky130", path=None):
    path = Path(path) if path else models(kit)
    if not path.is_file():
        raise KitError(f"model library {path} not found")
    try:
        text = path.read_text()
    except UnicodeDecodeError:
        raise KitError(f"model library {path} is not text") from None
    sections = []
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0].lower() == ".lib":
            sections.append(fields[1])
    if not sections:
        raise KitError(f"no .lib sections in {path}")
    return sections


def model_file(path, process, kit="sky130"):
    """A model library given for a study, which must exist and hold the process's section."""
    path = Path(path).resolve()
    if process not in model_sections(kit, path):
        raise KitError(f"model library {path} has no section {process}")
    return path


def model_set(path, kit="sky130"):
    """The name of a model library: its folder under the kit's libs.tech, or its own path."""
    path = Path(path).resolve()
    tech = kit_dir(kit).resolve() / "libs.tech"
    return path.parent.name if path.parent.parent == tech else str(path)


def processes(pad=PAD, kit="sky130"):
    headed = {name.process_n for name in header_names(pad, kit)
              if name.process_n == name.process_p and not name.nointpwr}
    return tuple(section for section in model_sections(kit) if section in headed)


def parse_corners(text, pad=PAD, kit="sky130"):
    known = processes(pad, kit)
    items = [item.strip() for item in text.split(",")]
    if items == [""]:
        raise KitError("empty corner list; expected e.g. tt:25,ss:125")
    corners = []
    for item in items:
        if not item:
            raise KitError(f"empty corner in {text!r}")
        process, colon, temp = item.partition(":")
        process = process.strip()
        temp = temp.strip()
        if process not in known:
            raise KitError(f"unknown process {process!r} in corner {item!r}; "
                           f"known: {', '.join(known)}")
        if not colon or not temp:
            raise KitError(f"corner {item!r} has no temperature; expected {process}:<degC>")
        try:
            value = float(temp)
        except ValueError:
            raise KitError(f"temperature {temp!r} of corner {item!r} is not a number") from None
        if not math.isfinite(value):
            raise KitError(f"temperature {temp!r} of corner {item!r} is not finite")
        corners.append(Corner(process, value))
    return corners


# header choice

def _chosen(corner, pad, kit):
    candidates = [name for name in header_names(pad, kit)
                  if name.process_n == corner.process == name.process_p
                  and not name.nointpwr]
    if not candidates:
        raise KitError(f"no {corner.process}_{corner.process} Liberty for pad {pad} in kit {kit}")

    distance = min(abs(name.temp - corner.temp) for name in candidates)
    candidates = [name for name in candidates if abs(name.temp - corner.temp) == distance]

    vddio = max(name.vddio for name in candidates)
    candidates = [name for name in candidates if name.vddio == vddio]

    if len(candidates) > 1:
        listed = ", ".join(name.path.name for name in candidates)
        raise KitError(f"header for {corner.process}:{corner.temp:g} is ambiguous: {listed}")
    return candidates[0]


def header_file(corner, pad=PAD, kit="sky130"):
    return _chosen(corner, pad, kit).path


def comparable(corner, pad=PAD, kit="sky130"):
    chosen = _chosen(corner, pad, kit)
    if chosen.temp == corner.temp:
        return True, None
    return False, (f"{chosen.path.name} is characterised at {chosen.temp:g} C, "
                   f"not at the corner's {corner.temp:g} C")
