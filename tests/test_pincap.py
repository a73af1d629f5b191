from pathlib import Path

import numpy
import pytest

from knownpad import bench, corners, kit, ngspice, pincap
from knownpad.measure import MeasureError
from knownpad.pincap import PinCapError, Probe

CASES = Path(__file__).parent / "cases"
BIAS = ["0", "1.8"]


@pytest.fixture(scope="module")
def ac_folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pincap") / "pin_ac"
    expect = [f"ac_{name}_{number}.raw" for name in "XRSL" for number in range(len(BIAS))]
    ngspice.run(ngspice.Job("pin_ac", folder, (CASES / "pin_ac.spice").read_text(), expect))
    return folder


def probe(name):
    return Probe(name=name, bias=BIAS, raw_prefix=f"ac_{name}", rest="0")


# bias points

def test_bias_points_cover_swing():
    points = pincap.bias_points(0, 3.3)
    assert points[0] == 0
    assert points[-1] == pytest.approx(3.3, abs=1e-12)
    assert numpy.all(numpy.diff(points) > 0)
    assert numpy.max(numpy.diff(points)) <= 0.1 + 1e-12


def test_bias_points_of_uneven_swing():
    points = pincap.bias_points(0, 1.95)
    assert len(points) == 21
    assert points[-1] == pytest.approx(1.95, abs=1e-12)
    assert numpy.max(numpy.diff(points)) <= 0.1 + 1e-12


@pytest.mark.parametrize("high, count", [(2.0, 21), (2.0001, 22)])
def test_bias_points_at_and_past_a_whole_number_of_steps(high, count):
    # 2.0 V is exactly 20 steps of 0.1 V, and 0.1 mV more needs one step more
    points = pincap.bias_points(0, high)
    assert len(points) == count
    assert points[-1] == pytest.approx(high, abs=1e-12)
    assert numpy.max(numpy.diff(points)) <= 0.1 + 1e-12
    assert numpy.min(numpy.diff(points)) == pytest.approx((high - 0) / (count - 1), rel=1e-9)


# swing average

def test_linear_law_averages_to_middle():
    # C(V) = 1 + V pF on 0 to 2 V holds a charge of 4 pC, so the average is 2 pF
    bias = [0.0, 0.3, 1.1, 1.25, 2.0]
    values = [1 + volts for volts in bias]
    assert pincap.swing_average(bias, values) == pytest.approx(2.0, rel=1e-12)


def test_trapezoid_average_of_unequal_steps():
    # 0.5 * (1 + 3) / 2 + 1.5 * (3 + 2) / 2 = 4.75 over 2 V
    assert pincap.swing_average([0.0, 0.5, 2.0], [1.0, 3.0, 2.0]) == pytest.approx(2.375, rel=1e-12)


@pytest.mark.parametrize("bias, values", [
    ([2.0, 1.0, 0.0], [1.0, 1.0, 1.0]),
    ([0.0, 1.0, 0.5, 2.0], [1.0, 1.0, 1.0, 1.0]),
    ([0.0, 1.0, 1.0, 2.0], [1.0, 1.0, 1.0, 1.0]),
    ([1.0], [1.0]),
])
def test_bad_bias_fails(bias, values):
    with pytest.raises(PinCapError, match="must rise"):
        pincap.swing_average(bias, values)


# AC probes

def test_capacitor_reads_one_picofarad(ac_folder):
    average, values, used = pincap.measure_probe(ac_folder, probe("X"))
    assert average == pytest.approx(1.0, rel=1e-3)
    assert values == pytest.approx([1.0, 1.0], rel=1e-3)
    assert used == [1e3, 1e3]


def test_resistor_fails_frequency_check(ac_folder):
    with pytest.raises(PinCapError, match="no two neighbouring decades agree"):
        pincap.measure_probe(ac_folder, probe("R"))


def test_series_resistor_read_below_its_pole(ac_folder):
    # 10 kohm in series with 1 pF has its pole at 16 MHz, so the lowest decades read 1 pF
    average, values, used = pincap.measure_probe(ac_folder, probe("S"))
    assert average == pytest.approx(1.0, rel=1e-3)
    assert used == [1e3, 1e3]


def test_pole_below_the_band_fails(ac_folder):
    # 1 Gohm in series with 1 pF has its pole at 160 Hz, so no decade of the band agrees with the next
    with pytest.raises(PinCapError, match="no two neighbouring decades agree"):
        pincap.measure_probe(ac_folder, probe("L"))


def test_capacitive_decade_picks_lowest_agreeing_pair():
    frequency = [1e3, 1e4, 1e5, 1e6]
    assert pincap.capacitive_decade(frequency, [2.0, 1.5, 1.495, 1.494], "x") == 1
    assert pincap.capacitive_decade(frequency, [1.0, 1.0099, 1.5, 2.0], "x") == 0
    with pytest.raises(PinCapError):
        pincap.capacitive_decade(frequency, [1.0, 1.0101, 1.03, 1.06], "x")


def test_single_frequency_fails(tmp_path):
    deck = (CASES / "pin_ac.spice").read_text().replace("ac dec 1 1e3 1e7", "ac lin 1 1e+06 1e+06")
    expect = [f"ac_{name}_{number}.raw" for name in "XRSL" for number in range(len(BIAS))]
    ngspice.run(ngspice.Job("pin_ac", tmp_path / "pin_ac", deck, expect))
    with pytest.raises(PinCapError, match="frequencies"):
        pincap.measure_probe(tmp_path / "pin_ac", probe("X"))


# pins with no rest level

@pytest.fixture(scope="module")
def coupled_bench():
    corner = corners.parse_corners("tt:25")[0]
    return bench.Bench(corner, kit.read_header(corners.header_file(corner)), CASES / "coupled_pins.spice", "case",
                       ports=["AMUXBUS_A", "AMUXBUS_B"], models=CASES / "no_models.lib")


@pytest.fixture(scope="module")
def coupled_open(coupled_bench, tmp_path_factory):
    planned = [pincap.open_job(coupled_bench, ["AMUXBUS_A", "AMUXBUS_B"], tmp_path_factory.mktemp("open") / "open", {},
                               max_step=1.65)]
    ngspice.run_all([job for _, job in planned], 1)
    return pincap.measured(planned)


def test_open_pin_floats_while_the_other_is_tested(coupled_open):
    assert coupled_open["AMUXBUS_A"]["capacitance_pf"] == pytest.approx(1.0 + 0.5 * 2.0 / 2.5, rel=1e-3)
    assert coupled_open["AMUXBUS_B"]["capacitance_pf"] == pytest.approx(2.0 + 0.5 * 1.0 / 1.5, rel=1e-3)
    assert coupled_open["AMUXBUS_A"]["bias_v"] == pytest.approx([0.0, 1.65, 3.3])


def test_held_pin_takes_the_coupling_whole(coupled_bench, tmp_path):
    rest = {"AMUXBUS_A": 0.0, "AMUXBUS_B": 0.0}
    found = pincap.simulate(coupled_bench, ["AMUXBUS_A", "AMUXBUS_B"], 1, tmp_path, rest, max_step=3.3)
    assert found["AMUXBUS_A"]["capacitance_pf"] == pytest.approx(1.5, rel=1e-3)
    assert found["AMUXBUS_B"]["capacitance_pf"] == pytest.approx(2.5, rel=1e-3)


def test_open_job_refuses_a_pin_with_a_rest_level(coupled_bench, tmp_path):
    with pytest.raises(PinCapError, match="AMUXBUS_B has a rest level"):
        pincap.open_job(coupled_bench, ["AMUXBUS_A", "AMUXBUS_B"], tmp_path, {"AMUXBUS_B": 0.0})


def test_open_job_refuses_no_pins(coupled_bench, tmp_path):
    with pytest.raises(PinCapError, match="one pin or more"):
        pincap.open_job(coupled_bench, [], tmp_path, {})


def test_pin_tested_twice_fails(coupled_bench, tmp_path):
    planned = [pincap.open_job(coupled_bench, ["AMUXBUS_A"], tmp_path / name, {}) for name in ("one", "two")]
    with pytest.raises(PinCapError, match="AMUXBUS_A is tested more than once"):
        pincap.measured(planned)
