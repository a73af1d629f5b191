import math
from pathlib import Path

import pytest

from knownpad import corners, kit
from test_library import LIBRARY, committed

PULL_OHM = 10e3


@pytest.fixture(scope="module", params=LIBRARY)
def corner(request):
    return request.param


@pytest.fixture(scope="module")
def floated(own_runs, corner):
    return own_runs[corner]["float"]


def test_three_stated_pad_follows_a_pull_to_each_rail(floated):
    # through one resistance onto a fixed capacitance PAD comes within 10 % of the rail at ln 10 = 2.303 time
    # constants; PAD's capacitance moves with bias, so 5 % is allowed either side
    for edge in ("rise", "fall"):
        assert 0 < floated[edge]["tau_ns"] < floated[edge]["within_10pct_ns"]
        ratio = floated[edge]["within_10pct_ns"] / floated[edge]["tau_ns"]
        assert ratio == pytest.approx(math.log(10.0), rel=0.05), f"{edge}: within 10 % after {ratio:.3f} time constants"


def test_float_time_constant_agrees_with_liberty_pad_capacitance(floated, corner):
    pad = kit.read_header(committed(corner)).pins["PAD"].capacitance
    for edge in ("rise", "fall"):
        pad_from_float = floated[edge]["tau_ns"] * 1e-9 / PULL_OHM * 1e12
        assert pad_from_float == pytest.approx(pad, rel=0.10)


def test_tie_outputs_hold_their_rails(floated, corner):
    header = kit.read_header(corners.header_file(corners.parse_corners(corner)[0]))
    supplies = kit.supplies(header)
    for pin, level in (("TIE_HI_ESD", 1), ("TIE_LO_ESD", 0)):
        entry = header.pins[pin]
        rail = supplies[entry.related_power_pin if level else entry.related_ground_pin]
        swing = supplies[entry.related_power_pin] - supplies[entry.related_ground_pin]
        for bound in ("min_v", "max_v"):
            assert abs(floated[pin][bound] - rail) <= 0.1 * swing, f"{pin} {bound} {floated[pin][bound]}"
