"""Batch runs of ngspice, one process and one run folder per job."""

import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

DECK = "deck.spice"
LOG = "ngspice.log"

SINGLE_THREAD = re.compile(r"^\s*set\s+num_threads\s*=\s*1\s*$", re.IGNORECASE)
THREADS = re.compile(r"\bnum_threads\b", re.IGNORECASE)

# ngspice keeps going, and often exits with status 0, after most of these
FAILURES = (
    re.compile(r"^(Error|ERROR|error)\b"),
    re.compile(r"doAnalyses"),
    re.compile(r"Timestep too small"),
    re.compile(r"simulation\(s\) aborted"),
    re.compile(r"no such vector"),
    re.compile(r"no such command"),
    re.compile(r"Warning from checkvalid"),
    re.compile(r"can't find model"),
    re.compile(r"Undefined parameter"),
    re.compile(r"Cannot compute substitute"),
    re.compile(r"is not a valid .* line, ignored"),
    re.compile(r"^\.?meas(ure)?\b.*\bfailed!"),
)


def shares(items, workers):
    """Deal the items round-robin to the workers, leaving out workers that get none."""
    dealt = [(index, list(items[index::workers])) for index in range(workers)]
    return [(index, share) for index, share in dealt if share]


class SimulationError(Exception):
    pass


@dataclass
class Job:
    name: str
    folder: Path
    deck: str
    expect: list[str]


def _fail(folder, reason):
    return SimulationError(f"run folder {folder}: {reason}")


def _control_lines(deck):
    inside = False
    for line in deck.splitlines():
        word = line.strip().lower()
        if word.startswith(".control"):
            inside = True
        elif word.startswith(".endc"):
            inside = False
        elif inside and not word.startswith("*"):
            yield line


def _first_failure(log):
    for line in log.splitlines():
        text = line.strip()
        if any(pattern.search(text) for pattern in FAILURES):
            return text
    return None


def _prepare(folder):
    # empty only a folder this module made, to avoid wiping a user's directory by a wrong path
    if folder.exists():
        if not folder.is_dir():
            raise _fail(folder, "exists and is not a folder")
        if any(folder.iterdir()) and not (folder / DECK).is_file():
            raise _fail(folder, f"holds files but no {DECK}, so it is not emptied")
        shutil.rmtree(folder)
    folder.mkdir(parents=True)


@dataclass
class Started:
    job: Job
    process: subprocess.Popen
    log: object


def start(job):
    """Check the deck, write it to an empty run folder and start ngspice on it; finish waits for the run."""
    folder = Path(job.folder)

    threads = [line for line in _control_lines(job.deck) if THREADS.search(line)]
    if not threads or not all(SINGLE_THREAD.match(line) for line in threads):
        raise _fail(folder, "deck must set num_threads=1, and nothing else, in its .control block")
    program = shutil.which("ngspice")
    if program is None:
        raise _fail(folder, "ngspice is not on PATH")

    try:
        _prepare(folder)
        (folder / DECK).write_text(job.deck)
        log = open(folder / LOG, "w")
    except OSError as error:
        raise _fail(folder, f"cannot run ngspice: {error}") from error
    try:
        process = subprocess.Popen([program, "-b", DECK], cwd=folder, stdin=subprocess.DEVNULL, stdout=log,
                                   stderr=subprocess.STDOUT)
    except OSError as error:
        log.close()
        raise _fail(folder, f"cannot run ngspice: {error}") from error
    return Started(job, process, log)


def stop(started):
    """End a started run that is still going; its folder is left as it is."""
    if started.process.poll() is None:
        started.process.kill()
    started.process.wait()
    started.log.close()


def finish(started):
    """Wait for a started run and return the paths of its raw files, or fail naming its run folder."""
    job = started.job
    folder = Path(job.folder)
    status = started.process.wait()
    started.log.close()

    # unreadable bytes must not hide an error line
    text = (folder / LOG).read_text(errors="replace")
    line = _first_failure(text)
    if status != 0:
        raise _fail(folder, f"ngspice exit status {status}: {line or 'no error line in log'}")
    if line is not None:
        raise _fail(folder, f"ngspice log: {line}")

    paths = []
    for name in job.expect:
        path = folder / name
        if not path.is_file():
            raise _fail(folder, f"raw file {name} is missing")
        if path.stat().st_size == 0:
            raise _fail(folder, f"raw file {name} is empty")
        paths.append(path)
    return paths


def run(job):
    return finish(start(job))


def run_all(jobs, workers):
    jobs = list(jobs)
    if workers < 1:
        raise ValueError(f"workers must be at least 1, not {workers}")

    # duplicate names or folders would overwrite each other's results
    names = [job.name for job in jobs]
    folders = [Path(job.folder).resolve() for job in jobs]
    for job, folder in zip(jobs, folders):
        if names.count(job.name) > 1 or folders.count(folder) > 1:
            raise _fail(job.folder, f"job {job.name} shares its name or folder with another job")

    results = {}
    failures = []
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(run, job): job for job in jobs}
        for count, future in enumerate(as_completed(futures), start=1):
            job = futures[future]
            try:
                results[job.name] = future.result()
            except SimulationError as error:
                failures.append(str(error))
                print(f"failed {count}/{len(jobs)} {job.name}", file=sys.stderr, flush=True)
            else:
                print(f"done {count}/{len(jobs)} {job.name}", file=sys.stderr, flush=True)

    if failures:
        lines = "\n".join(f"  {failure}" for failure in sorted(failures))
        raise SimulationError(f"{len(failures)} of {len(jobs)} runs failed:\n{lines}")
    return results
