from pathlib import Path

import numpy
import pytest

from knownpad import corners, diffusion, junction
from knownpad.diffusion import DiffusionError

CASES_FILE = Path(__file__).parent / "cases" / "single_junctions.toml"
CASES = diffusion.load_cases(CASES_FILE)
CORNERS = corners.parse_corners("tt:25,ss:125,ff:-40")

# The model's reverse-bias law of the area part is exactly the fitted law, so only the side wall and
# the gate edge move a single-part fit. Their computed sum shifts m by at most 0.0012 and phi by at
# most 0.0027 V on these cases. A reading error that grows to 1 % across the sweep, the most the
# frequency check lets through, shifts m by at most 0.0090 and phi by at most 0.030 V. The bound is
# the sum of the two, rounded up.
M_BOUND = 0.012
PHI_BOUND_V = 0.035

READING_ERROR = 0.01


def misses(m, mj, phi, pb):
    found = []
    if not abs(m - mj) <= M_BOUND:
        found.append(f"m {m:.4f} against mj {mj:.4f} is off by {m - mj:+.4f}, beyond {M_BOUND}")
    if not abs(phi - pb) <= PHI_BOUND_V:
        found.append(f"phi {phi:.4f} V against pb {pb:.4f} V is off by {phi - pb:+.4f} V, beyond {PHI_BOUND_V} V")
    return found


def corner_id(corner):
    return f"{corner.process}:{corner.temp:g}"


def case_corners():
    for case in CASES:
        for corner in CORNERS:
            yield pytest.param(case, corner, id=f"{case.name}-{corner_id(corner)}")


@pytest.fixture(scope="module")
def fitted(tmp_path_factory):
    """Every case at every corner, one ngspice session each, on two workers."""
    folder = tmp_path_factory.mktemp("single_junctions")
    results = diffusion.run_cases(CASES, CORNERS, folder, workers=2)
    return {(item.case, corner_id(item.corner)): item for item in results}


# fitted law against the model

@pytest.mark.parametrize("case, corner", list(case_corners()))
def test_single_part_fit_meets_model(fitted, case, corner):
    item = fitted[(case.name, corner_id(corner))]
    found = misses(item.m, item.mj, item.phi, item.pb)
    assert not found, f"{case.name} at {corner_id(corner)}: " + "; ".join(found)


@pytest.mark.parametrize("corner", CORNERS, ids=corner_id)
def test_diode_capacitance_law_refers_to_27_c(fitted, corner):
    # cta moves the zero-bias capacitance by 0.22 to 0.25 % between 27 C and the model's tref of 30 C
    case = next(case for case in CASES if case.kind == "diode")
    item = fitted[(case.name, corner_id(corner))]
    model = diffusion.model_junction(case)
    measured = item.values_ff[0]
    assert item.bias[0] == 0
    parts = diffusion.components(case, model, corner.process, corner.temp)
    computed = diffusion.computed_ff(case, parts, numpy.zeros(1))[0]
    assert measured == pytest.approx(computed, rel=2e-4)

    area = diffusion.evaluate(model.texts["cj"], corner.process) * case.geometry["area_um2"] * 1e15
    from_tref = computed + area * model.values["cta"] * (diffusion.DIODE_REFERENCE_C - model.values["tref"])
    assert abs(measured / from_tref - 1) > 2e-3


# measured points against the model's parts

POINT_SHARE = 1e-4
EQUAL_POINT_SHARE = 2e-3
TRIMMED_M_BOUND = 0.001
TRIMMED_PHI_BOUND_V = 0.005


def equal_point(case, bias):
    """Bias point of a MOS case at its sense level, where drain and source are at the same voltage."""
    if case.kind != "mos":
        return numpy.zeros(len(bias), bool)
    return numpy.isclose(bias, diffusion.sense_level(case), rtol=0.0, atol=1e-9)


@pytest.mark.parametrize("case, corner", list(case_corners()))
def test_points_follow_model_parts(fitted, case, corner):
    item = fitted[(case.name, corner_id(corner))]
    where = f"{case.name} at {corner_id(corner)}"
    model = diffusion.model_junction(case)
    parts = diffusion.components(case, model, corner.process, corner.temp)
    share = numpy.abs(item.values_ff / diffusion.computed_ff(case, parts, item.bias) - 1)
    equal = equal_point(case, item.bias)
    assert numpy.count_nonzero(equal) == (1 if case.kind == "mos" else 0)

    worst = int(numpy.argmax(numpy.where(equal, 0.0, share)))
    assert share[worst] <= POINT_SHARE, f"{where}: {share[worst]:.2e} off at {item.bias[worst]:g} V"
    assert numpy.all(share[equal] <= EQUAL_POINT_SHARE), f"{where}: {share[equal]} off where drain meets source"

    # the channel's charge follows the drain at the equal point, so the fit leaves it out
    if case.kind == "mos":
        found = diffusion.fit_single(case, item.bias[~equal], item.values_ff[~equal])
        m_miss = found.parameter("j m") - model.mj
        phi_miss = found.parameter("j phi") - model.pb_at(corner.temp)
        assert abs(m_miss) <= TRIMMED_M_BOUND, f"{where}: m is off by {m_miss:+.4f}"
        assert abs(phi_miss) <= TRIMMED_PHI_BOUND_V, f"{where}: phi is off by {phi_miss:+.4f} V"


# the bound

def test_bound_covers_side_parts_and_reading_error():
    side_m = side_phi = reading_m = reading_phi = 0.0
    for case in CASES:
        model = diffusion.model_junction(case)
        bias = numpy.asarray(case.bias())
        reverse = junction.reverse(case.sense, bias, 0.0, case.rated_v)
        for corner in CORNERS:
            parts = diffusion.components(case, model, corner.process, corner.temp)
            pb = model.pb_at(corner.temp)
            assert parts[0].m == model.mj and parts[0].pb == pytest.approx(pb, abs=1e-12)

            found = diffusion.fit_single(case, bias, diffusion.computed_ff(case, parts, bias))
            side_m = max(side_m, abs(found.parameter("j m") - model.mj))
            side_phi = max(side_phi, abs(found.parameter("j phi") - pb))

            area = diffusion.computed_ff(case, parts[:1], bias)
            for tilt in (READING_ERROR, -READING_ERROR):
                found = diffusion.fit_single(case, bias, area * (1 + tilt * reverse / case.rated_v))
                reading_m = max(reading_m, abs(found.parameter("j m") - model.mj))
                reading_phi = max(reading_phi, abs(found.parameter("j phi") - pb))

    assert side_m <= 0.0012 and side_phi <= 0.0027
    assert reading_m <= 0.0090 and reading_phi <= 0.030
    assert side_m + reading_m <= M_BOUND
    assert side_phi + reading_phi <= PHI_BOUND_V


@pytest.mark.parametrize("m_offset, phi_offset, count", [
    (0.999 * M_BOUND, 0.999 * PHI_BOUND_V, 0),
    (-0.999 * M_BOUND, -0.999 * PHI_BOUND_V, 0),
    (1.001 * M_BOUND, 0.0, 1),
    (0.0, -1.001 * PHI_BOUND_V, 1),
    (-1.001 * M_BOUND, 1.001 * PHI_BOUND_V, 2),
    (float("nan"), 0.0, 1),
])
def test_bound_edges(m_offset, phi_offset, count):
    assert len(misses(0.33 + m_offset, 0.33, 0.7 + phi_offset, 0.7)) == count


# model parameters

DIODE_TEXT = """
.subckt sky130_fd_pr__diode_test a c mult=1
+ area=1 perim=1
Dtest a c testdiode area = {area} pj = {perim}
.model testdiode d
+ level = 3
* junction capacitance
+ tlevc = 1
+ cj = {sw_nsd_pw_cj*1e-12}
+ mj = 0.44
+ pb = 0.729
+ cjsw = {3.6e-17*sw_func_nsd_pw_cj}
+ mjsw = 0.0009
+ php = 0.2
+ cta = 0.000792
+ ctp = 1e-005
+ tpb = 0.0012287
+ tphp = 0
+ tref = 30
.ends sky130_fd_pr__diode_test
"""

MOS_CARD = """.model testmos.{index} nmos
+ level = 54 lmin = {lmin} lmax = {lmax} wmin = 2E-5 wmax = 1.01E-3
+ tempmod = 0 permod = 1 xw = 0 dwc = 0
+ cjs = {{8.310E-04*sw_func_nsd_pw_cj}} mjs = 0.295 pbs = 0.72468
+ cjsws = {{8.643094E-11*sw_func_nsd_pw_cj}} mjsws = 0.037586 pbsws = 0.29067
+ cjswgs = {{5.47776E-11*sw_func_nsd_pw_cj}} mjswgs = 0.78692 pbswgs = 0.54958
+ tnom = 30 tpb = 1.344E-3 tpbsw = 9.9005E-4 tpbswg = 0
+ tcj = 6.7434E-4 tcjsw = 2.493E-4 tcjswg = 0
"""


def mos_text(*bins):
    cards = "".join(MOS_CARD.format(index=index, lmin=lmin, lmax=lmax) for index, (lmin, lmax) in enumerate(bins, 1))
    return f".subckt testmos d g s b mult=1\nMtest d g s b testmos l = {{l}} w = {{w}}\n{cards}.ends testmos\n"


def test_diode_parameters_are_read():
    model = diffusion.diode_junction(DIODE_TEXT, "sky130_fd_pr__diode_test")
    assert model.mj == 0.44 and model.pb == 0.729
    assert model.values["tref"] == 30
    assert model.texts["cj"] == "{sw_nsd_pw_cj*1e-12}"


@pytest.mark.parametrize("old, new, message", [
    ("+ mj = 0.44\n", "", "mj is missing"),
    ("+ tpb = 0.0012287\n", "", "tpb is missing"),
    ("+ cj = {sw_nsd_pw_cj*1e-12}\n", "", "cj is missing"),
    ("+ tref = 30\n", "", "tref and tnom"),
    ("mj = 0.44", "mj = 0.4.4", "mj = 0.4.4 is not a plain number"),
    ("pb = 0.729", "pb = {0.729*2}", "pb = .* is not a plain number"),
    ("mj = 0.44", "mj =", "garbled"),
    ("tlevc = 1", "tlevc = 0", "tlevc = 0"),
    ("+ php = 0.2\n", "+ php = 0.2\n+ mj = 0.5\n", "mj is given twice"),
])
def test_broken_diode_model_fails(old, new, message):
    assert old in DIODE_TEXT
    with pytest.raises(DiffusionError, match=message):
        diffusion.diode_junction(DIODE_TEXT.replace(old, new), "sky130_fd_pr__diode_test")


def test_missing_subcircuit_fails():
    with pytest.raises(DiffusionError, match="0 subcircuits named sky130_fd_pr__diode_other"):
        diffusion.diode_junction(DIODE_TEXT, "sky130_fd_pr__diode_other")


def test_bin_holding_w_and_l_is_chosen():
    text = mos_text(("8E-6", "2.02E-5"), ("1E-6", "2E-6"))
    assert diffusion.mos_junction(text, "testmos", 25, 1.5).model == "testmos.2"
    assert diffusion.mos_junction(text, "testmos", 25, 10).model == "testmos.1"

    # lmin is inside its bin and lmax outside
    text = mos_text(("2E-6", "4E-6"), ("1E-6", "2E-6"))
    assert diffusion.mos_junction(text, "testmos", 25, 1).model == "testmos.2"
    assert diffusion.mos_junction(text, "testmos", 25, 2).model == "testmos.1"


def test_no_bin_fails():
    with pytest.raises(DiffusionError, match="no bin holds W = 25 um, L = 30 um"):
        diffusion.mos_junction(mos_text(("8E-6", "2.02E-5"), ("1E-6", "2E-6")), "testmos", 25, 30)
    with pytest.raises(DiffusionError, match="no bin holds W = 10 um"):
        diffusion.mos_junction(mos_text(("1E-6", "2E-6")), "testmos", 10, 1.5)


def test_two_bins_fail():
    with pytest.raises(DiffusionError, match="bins testmos.1, testmos.2 all hold"):
        diffusion.mos_junction(mos_text(("1E-6", "4E-6"), ("1E-6", "2E-6")), "testmos", 25, 1.5)


@pytest.mark.parametrize("old, new, message", [
    ("mjs = 0.295", "", "mjs is missing"),
    ("mjs = 0.295", "mjs = {0.295}", "mjs = .* is not a plain number"),
    ("tnom = 30", "tnom = 3O", "tnom = 3O is not a plain number"),
    ("tempmod = 0", "tempmod = 1", "tempmod = 1"),
    ("tcj = 6.7434E-4", "tcj = 6.7434E-4 mjd = 0.3", "mjd"),
])
def test_broken_mos_model_fails(old, new, message):
    text = mos_text(("1E-6", "2E-6"))
    assert old in text
    with pytest.raises(DiffusionError, match=message):
        diffusion.mos_junction(text.replace(old, new), "testmos", 25, 1.5)


def test_undefined_expression_parameter_fails():
    with pytest.raises(DiffusionError, match="sw_nokit_cj is not defined in section tt"):
        diffusion.evaluate("{2*sw_nokit_cj}", "tt")


def test_pb_at_temperature():
    # nfet: pbs - tpb (T - tnom) = 0.72468 - 1.344e-3 * (125 - 30)
    nfet = next(case for case in CASES if case.device == "sky130_fd_pr__nfet_g5v0d10v5")
    assert diffusion.model_junction(nfet).pb_at(125.0) == pytest.approx(0.597, abs=1e-9)

    # diode: pb - tpb (T - 27 C) = 0.729 + 0.0012287 * 67
    diode = next(case for case in CASES if case.kind == "diode")
    assert diffusion.model_junction(diode).pb_at(-40.0) == pytest.approx(0.8113229, abs=1e-9)


def test_cases_file_is_strict(tmp_path):
    path = tmp_path / "cases.toml"
    text = CASES_FILE.read_text()
    path.write_text(text.replace("step_v = 0.1\narea_um2", "step_v = 0.2\narea_um2", 1))
    with pytest.raises(DiffusionError, match="step 0.2 V is above 0.1 V"):
        diffusion.load_cases(path)
    path.write_text(text.replace("pd_um = 27.0", "pd_um = 27.0\nps_um = 27.0", 1))
    with pytest.raises(DiffusionError, match="ps_um"):
        diffusion.load_cases(path)


def test_cases_sweep_to_rated_bias():
    rated = {"sky130_fd_pr__diode_pw2nd_05v5": 5.5, "sky130_fd_pr__nfet_g5v0d10v5": 10.5,
             "sky130_fd_pr__pfet_g5v0d10v5": 10.5}
    assert sorted(case.device for case in CASES) == sorted(rated)
    for case in CASES:
        bias = case.bias()
        assert case.rated_v == rated[case.device]
        assert bias[0] == 0 and bias[-1] == pytest.approx(case.rated_v, abs=1e-12)
        assert numpy.max(numpy.diff(bias)) <= 0.1 + 1e-12
