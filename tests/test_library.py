import tomllib
from pathlib import Path

from knownpad import corners, liberty

ROOT = Path(__file__).resolve().parents[1]

# the corners that the written library holds; every other corner of the specification stands in signoff/pending
LIBRARY = ("tt:25", "ss:125", "ff:-40")
SPECIFIED = ("tt:25", "ss:125", "ff:-40")


def committed(text):
    return ROOT / "lib" / liberty.file_name(corners.parse_corners(text)[0])


def test_lib_holds_the_library_corners_and_no_other():
    written = {path.name for path in (ROOT / "lib").glob("*.lib")}
    assert written == {committed(text).name for text in LIBRARY}


def test_signoff_judges_every_corner_of_the_library():
    config = tomllib.loads((ROOT / "signoff" / "knownpad.toml").read_text())
    judged = {tuple(corner.get("lib", ())) for corner in config["corner"]}
    assert {(f"lib/{committed(text).name}",) for text in LIBRARY} <= judged


def test_every_corner_left_out_is_listed():
    rows = (ROOT / "signoff" / "pending").read_text().splitlines()
    for text in SPECIFIED:
        if text not in LIBRARY:
            process = text.split(":")[0]
            assert any(row.startswith(f"knownpad:liberty:{process}/present ") for row in rows), text
