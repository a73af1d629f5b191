"""Committed reports read back with no session run: their tables and the digests of their inputs.

Every function takes the exception class of the check that calls it, so that each check fails with its own.
"""

import hashlib
import itertools
import re
from dataclasses import dataclass
from pathlib import Path

from knownpad import corners, kit

DIGESTS_HEADING = "| Input | File | SHA-256 |"
DIGEST_ROW = re.compile(r"\| (?P<input>[^|]+?) \| (?P<file>[^|]+?) \| (?P<digest>[0-9a-f]{64}) \|")


# input digests

def file_digest(path, error):
    try:
        return hashlib.sha256(Path(path).read_bytes()).hexdigest()
    except OSError as failure:
        raise error(f"cannot read {path}: {failure.strerror}") from None


def deck_digest(job, pad_bench, error):
    # the deck names the netlist and the models by absolute path, which differs between clones, so each
    # path is reduced to its file name before the digest
    text = job.deck
    for path in (pad_bench.netlist, kit.models()):
        quoted = f'"{path}"'
        if quoted not in text:
            raise error(f"deck {job.name} does not name {path}")
        text = text.replace(quoted, f'"{path.name}"')
    return hashlib.sha256(text.encode()).hexdigest()


def kit_digests(corner, error):
    """The model library and the corner's kit header, each as (file name, SHA-256)."""
    return {name: (path.name, file_digest(path, error))
            for name, path in (("model library", kit.models()), ("kit header", corners.header_file(corner)))}


def check_digests(record, current, out, error):
    """The digests of a report read back (record.digests) against those of the build in out."""
    changed = []
    for name, (file_name, digest) in current.items():
        if name not in record.digests:
            changed.append(f"{name} has no digest")
            continue
        recorded_name, recorded = record.digests[name]
        if (recorded_name, recorded) != (file_name, digest):
            changed.append(f"{name} is {recorded_name} {recorded[:12]} in the report and "
                           f"{file_name} {digest[:12]} in {out}")
    changed += [f"{name} is no input of the check" for name in record.digests if name not in current]
    if changed:
        raise error(f"{record.path}: {'; '.join(changed)}; run `{record.command}` again")


# report text

def command(base, out, workers, options=()):
    """The command line that made a report, naming --out only where it is not the default build folder."""
    words = [base] + ([f"--out {out}"] if Path(out) != Path("build") else []) + list(options)
    return " ".join(words + [f"--workers {workers}"])


def digest_lines(inputs, made_by):
    """The table of input digests and the closing line that names the command."""
    lines = [DIGESTS_HEADING, "|---|---|---|"]
    lines += [f"| {name} | {file_name} | {digest} |" for name, (file_name, digest) in inputs.items()]
    return lines + ["", f"Made by `{made_by}`."]


def write(path, text):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    print(f"wrote {path}")


@dataclass
class Record:
    path: Path
    label: str
    command: str
    digests: dict


def read_record(path, title, title_text, made_by, error):
    """The report's lines and its record: the corner of its title line, which must match title (title_text
    names it in an error), the one command that made_by matches, and the input digests."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as failure:
        raise error(f"cannot read {path}: {failure.strerror}") from None
    heading = title.fullmatch(lines[0]) if lines else None
    if heading is None:
        raise error(f"{path} does not begin with the title '{title_text}'")
    made = [match for match in map(made_by.fullmatch, lines) if match]
    if len(made) != 1:
        raise error(f"{path} names the command that made it {len(made)} times, not once")
    return lines, Record(path, heading["label"], made[0]["command"], read_digests(path, lines, error))


def table(path, lines, heading, pattern, what, error, key=lambda match: match.group(1)):
    """The rows under a table heading, each matched by pattern and named by key (its first cell unless given)."""
    if heading not in lines:
        raise error(f"{path} has no {what} table")
    start = lines.index(heading) + 1
    body = list(itertools.takewhile(lambda line: line.startswith("|"), lines[start:]))
    if not body or not re.fullmatch(r"\|(?:---\|)+", body[0]):
        raise error(f"{path}: the {what} table has no separator line under its heading")
    found = {}
    for line in body[1:]:
        match = pattern.fullmatch(line)
        if match is None:
            raise error(f"{path}: {what} row {line!r} is garbled")
        name = key(match)
        if name in found:
            raise error(f"{path}: the {what} table holds {name} twice")
        found[name] = match
    if not found:
        raise error(f"{path}: the {what} table is empty")
    return found


def figure_value(path, match, column, unit, figure, side, error):
    """The number in column of a figures row, whose unit must be unit; side names the column in an error."""
    given, text = match[f"{column}_unit"], match[column]
    if given != unit:
        raise error(f"{path}: {figure} is given in {given}, not {unit}")
    try:
        return float(text)
    except ValueError:
        raise error(f"{path}: {figure} {side} is {text!r}, not a number") from None


def read_digests(path, lines, error):
    """The table of input digests, as (file name, SHA-256) by input."""
    found = table(path, lines, DIGESTS_HEADING, DIGEST_ROW, "input digest", error)
    return {name: (match["file"], match["digest"]) for name, match in found.items()}
