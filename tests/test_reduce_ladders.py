import os
from pathlib import Path

import pytest

from knownpad import ladder, moments, reduction

ROOT = Path(__file__).resolve().parents[1]
PENDING = ROOT / "signoff" / "pending"


@pytest.fixture(scope="module")
def records(tmp_path_factory):
    found = reduction.ladder_results(tmp_path_factory.mktemp("ladders"), os.cpu_count() or 1)
    return {record["name"]: record for record in found}


# the AC fits alone, for the tests that the reduce faults run, so that a fault does not wait for the transients
@pytest.fixture(scope="module")
def fits(tmp_path_factory):
    found, _ = reduction.ladder_fits(tmp_path_factory.mktemp("fits"), os.cpu_count() or 1)
    return {record["name"]: record for record in found}


def listed_rows():
    rows = {}
    for line in PENDING.read_text().splitlines():
        words = line.split(None, 1)
        if words and words[0].startswith("reduce:ladder_"):
            rows[words[0]] = words[1] if len(words) > 1 else ""
    return rows


def test_every_ladder_of_the_list_ran(records):
    assert sorted(records) == sorted(item.name for item in ladder.fixed_list())


@pytest.mark.parametrize("name", [item.name for item in ladder.fixed_list()])
def test_effective_resistance_against_discrete_closed_form(fits, name):
    record = fits[name]
    error = record["r_eff_fit"] / record["r_eff_closed"] - 1
    assert abs(error) <= moments.MOMENT_TOLERANCE, (
        f"R_eff of {name} from the AC fit is {record['r_eff_fit']:.6g} ohm against its discrete closed form "
        f"{record['r_eff_closed']:.6g} ohm, {100 * error:+.3g} %")


@pytest.mark.parametrize("name", [item.name for item in ladder.fixed_list()])
def test_moments_against_exact(fits, name):
    moment, value, expected, error = fits[name]["worst_moment"]
    assert abs(error) <= moments.MOMENT_TOLERANCE, (
        f"{name}: {moment} of the AC fit is {value:.6g} against {expected:.6g} from the exact moments, "
        f"{100 * error:+.3g} %")


@pytest.mark.parametrize("name", [item.name for item in ladder.fixed_list()])
def test_pi_elements_against_exact(fits, name):
    element, value, expected, error = fits[name]["worst_pi"]
    assert abs(error) <= reduction.PI_TOLERANCE, (
        f"{name}: {element} from the AC fit is {value:.6g} against {expected:.6g} from the exact moments, "
        f"{100 * error:+.3g} %")


def test_far_sink_of_long_line_needs_two_moments(records):
    # one pole with the Elmore constant reaches 50 % at 0.69 x 0.5 RC, the line at about 0.38 RC
    record = records["ladder_one_200"]
    assert record["error"] is None
    assert all(worst.share <= 1 for source, worst in record["delays"].items() if source >= ladder.RESISTANCE_OHM)


def test_misses_are_the_listed_rows(records):
    missed = dict(reduction.ladder_misses(records.values()))
    listed = listed_rows()
    unlisted = {key: reason for key, reason in missed.items() if key not in listed}
    passing = sorted(key for key in listed if key not in missed)
    assert not unlisted, f"checks that miss and are not in signoff/pending: {unlisted}"
    assert not passing, f"rows of signoff/pending under which nothing misses: {passing}"
