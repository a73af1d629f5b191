import numpy
import pytest

from knownpad.measure import MeasureError, capacitance, check_frequency, crossing, delay, transition


def test_rise_crossing_between_samples():
    time = [0.0, 1e-9, 2e-9, 3e-9]
    wave = [0.0, 0.2, 0.8, 1.0]

    # 0.35 V lies 0.15 V into the 0.6 V step from 1 ns to 2 ns
    assert crossing(time, wave, 0.35, "rise") == pytest.approx(1.25e-9, rel=1e-12)


def test_fall_crossing_between_samples():
    time = [0.0, 1e-9, 2e-9, 3e-9]
    wave = [1.0, 0.9, 0.3, 0.0]

    # 0.75 V lies 0.15 V into the 0.6 V drop from 1 ns to 2 ns
    assert crossing(time, wave, 0.75, "fall") == pytest.approx(1.25e-9, rel=1e-12)


def test_missing_crossing_fails():
    time = [0.0, 1.0, 2.0, 3.0]
    with pytest.raises(MeasureError):
        crossing(time, [0.0, 0.2, 0.4, 0.3], 0.5, "rise")
    with pytest.raises(MeasureError):
        crossing(time, [0.0, 0.2, 0.8, 1.0], 0.5, "fall")


def test_start_past_level_is_no_crossing():
    time = [0.0, 1.0, 2.0, 3.0]
    with pytest.raises(MeasureError):
        crossing(time, [1.0, 1.0, 0.9, 1.0], 0.5, "rise")


def test_touching_level_is_no_crossing():
    time = [0.0, 1.0, 2.0, 3.0]
    with pytest.raises(MeasureError):
        crossing(time, [0.0, 0.5, 0.0, 0.2], 0.5, "rise")


def test_sample_on_level_counts_once():
    time = [0.0, 1.0, 2.0, 3.0]
    assert crossing(time, [0.0, 0.5, 0.5, 1.0], 0.5, "rise") == 1.0


def test_after_is_honoured():
    time = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0]
    wave = [0.0, 1.0, 0.0, 0.0, 1.0, 1.0]

    assert crossing(time, wave, 0.5, "rise") == pytest.approx(0.5)
    assert crossing(time, wave, 0.5, "rise", after=0.6) == pytest.approx(3.5)
    with pytest.raises(MeasureError):
        crossing(time, wave, 0.5, "rise", after=3.6)


def test_bad_edge_fails():
    with pytest.raises(MeasureError):
        crossing([0.0, 1.0], [0.0, 1.0], 0.5, "up")


def ramp_pulse():
    # 1.8 V trapezoid: rises over 2 to 4 ns, falls over 6 to 7 ns, sampled every 0.25 ns
    time = numpy.arange(0, 41) * 0.25e-9
    wave = numpy.interp(time, [0, 2e-9, 4e-9, 6e-9, 7e-9, 10e-9], [0, 0, 1.8, 1.8, 0, 0])
    return time, wave


def test_transition_rise():
    time, wave = ramp_pulse()

    # 0.36 V at 2.4 ns and 1.44 V at 3.6 ns
    assert transition(time, wave, 0.36, 1.44, "rise") == pytest.approx(1.2e-9, rel=1e-9)


def test_transition_fall():
    time, wave = ramp_pulse()

    # 1.44 V at 6.2 ns and 0.36 V at 6.8 ns
    assert transition(time, wave, 0.36, 1.44, "fall") == pytest.approx(0.6e-9, rel=1e-9)


def test_transition_levels_in_order():
    time, wave = ramp_pulse()
    with pytest.raises(MeasureError):
        transition(time, wave, 1.44, 0.36, "rise")


def test_delay_edges():
    time = numpy.arange(0, 101) * 0.1e-9
    vin = numpy.interp(time, [0, 1e-9, 1.2e-9, 5e-9, 5.2e-9], [0, 0, 1.8, 1.8, 0])

    # inverting output: falls 0.5 ns after the input rises, rises 0.8 ns after it falls
    vout = numpy.interp(time, [0, 1.5e-9, 1.7e-9, 5.8e-9, 6e-9], [1.8, 1.8, 0, 0, 1.8])

    assert delay(time, vin, vout, 0.9, 0.9, "rise", "fall") == pytest.approx(0.5e-9, rel=1e-9)
    assert delay(time, vin, vout, 0.9, 0.9, "fall", "rise") == pytest.approx(0.8e-9, rel=1e-9)


def test_delay_without_output_edge_fails():
    time = numpy.arange(0, 101) * 0.1e-9
    vin = numpy.interp(time, [0, 1e-9, 1.2e-9], [0, 0, 1.8])
    with pytest.raises(MeasureError):
        delay(time, vin, numpy.full_like(time, 1.8), 0.9, 0.9, "rise", "fall")


def test_capacitance_of_ideal_capacitor():
    frequency = numpy.array([1e6, 1e7, 1e8])
    admittance = 2j * numpy.pi * frequency * 2.5e-12 + 1e-6

    assert capacitance(frequency, admittance) == pytest.approx(2.5e-12, rel=1e-12)


def test_check_frequency_just_under_one_percent():
    assert check_frequency(2.0e-12, 2.0198e-12) == pytest.approx(0.0099)
    assert check_frequency(2.0e-12, 1.9802e-12) == pytest.approx(0.0099)


def test_check_frequency_just_past_one_percent():
    with pytest.raises(MeasureError):
        check_frequency(2.0e-12, 2.0202e-12)
    with pytest.raises(MeasureError):
        check_frequency(2.0e-12, 1.9798e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_check_frequency_worst_of_an_array(order):
    # spreads of 0.99 %, 0.1 % and 0.5 %, the worst first and then last
    c_low = numpy.array([2.0e-12, 2.0e-12, 2.0e-12])[::order]
    c_high = numpy.array([2.0198e-12, 2.002e-12, 1.99e-12])[::order]
    assert check_frequency(c_low, c_high) == pytest.approx(0.0099)


@pytest.mark.parametrize("order", [1, -1])
def test_check_frequency_array_past_one_percent(order):
    # only the first value, and then only the last, is past 1 %
    c_low = numpy.array([2.0e-12, 2.0e-12, 2.0e-12])[::order]
    c_high = numpy.array([1.9798e-12, 2.002e-12, 1.99e-12])[::order]
    with pytest.raises(MeasureError, match="1.01 %"):
        check_frequency(c_low, c_high)


def test_check_frequency_refuses_non_capacitive():
    with pytest.raises(MeasureError):
        check_frequency(-1e-12, -1e-12)
    with pytest.raises(MeasureError):
        check_frequency(float("nan"), 1e-12)
