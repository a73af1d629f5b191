import re
from pathlib import Path

import jinja2
import pytest

from knownpad import (arcs, bench, characterised, copycheck, corners, cv, diffusion, flow, gatenet, hdcells, moments,
                      ngspice, oe_n, offset, pad_in, pincap, reduction)
from knownpad.arcs import Point

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build"
CONFIG = ROOT / "signoff" / "knownpad.toml"
CASES = ROOT / "tests" / "cases"
CORNER = corners.parse_corners("tt:25")[0]
POINT = Point(0.1, 1.0)

# templates that are no deck of their own
NOT_DECKS = {
    "bench.spice.j2": "included by every deck of the pad",
    "oe_n.spice.j2": "macros of the OE_N decks",
    "ladder.spice.j2": "a subcircuit, which the net decks include",
}


@pytest.fixture(scope="module")
def pad_bench():
    return bench.Bench.load(CORNER, flow.paths(BUILD)["extracted"], "extracted")


class Captured(Exception):
    pass


def captured(monkeypatch, call):
    """The decks of the jobs that call hands to ngspice, which is never started."""
    jobs = []

    def capture(found, workers):
        jobs.extend(found)
        raise Captured

    monkeypatch.setattr(ngspice, "run_all", capture)
    with pytest.raises(Captured):
        call()
    return [job.deck for job in jobs]


def decks(planned):
    return [job.deck for _, job in planned]


def out_pad(pad_bench, folder, monkeypatch):
    return decks(arcs.jobs(pad_bench, [POINT], 1, folder))


def pad_to_in(pad_bench, folder, monkeypatch):
    return [pad_in.render(pad_bench, [pad_in.entry(POINT, pad_bench.header)])]


def enable(pad_bench, folder, monkeypatch):
    return decks(oe_n.enable_jobs(pad_bench, [POINT], 1, folder))


def disable(pad_bench, folder, monkeypatch):
    return decks(oe_n.disable_jobs(pad_bench, [oe_n.disable_point(0.1)], 1, folder))


def pin_capacitance(pad_bench, folder, monkeypatch):
    return decks(pincap.jobs(pad_bench, ["PAD", "OUT"], 1, folder, flow.rest_levels(pad_bench)))


def open_pins(pad_bench, folder, monkeypatch):
    return [pincap.open_job(pad_bench, ["AMUXBUS_A", "PAD_A_NOESD_H"], folder, flow.driver_off_levels(pad_bench))[1].deck]


def copy_check_capacitance(pad_bench, folder, monkeypatch):
    _, job = copycheck.capacitance_job(pad_bench, folder, flow.rest_levels(pad_bench))
    return [job.deck]


def cv_sweep(pad_bench, folder, monkeypatch):
    planned = cv.jobs([("full", pad_bench, ["PAD"], 1)], 1, folder, flow.rest_levels(pad_bench))
    return [job.deck for _, _, job in planned]


def ff_split(pad_bench, folder, monkeypatch):
    case = offset.cases(1.0, 1.0)[0]
    _, _, job = offset.job(case, pad_bench.netlist, folder)
    return [job.deck]


def own_session(pad_bench, folder, monkeypatch):
    request = flow.OwnRequest(points=(POINT,), pull_ohm=1e4, enable=(POINT,), disable=(oe_n.disable_point(0.1),),
                              pad_in=(POINT,))
    job, _ = flow.own_job(CORNER, request, BUILD, CONFIG, folder)
    return [job.deck]


def predriver(pad_bench, folder, monkeypatch):
    return [gatenet.source_job(pad_bench, gatenet.NETS, folder).deck]


def gate_loads(pad_bench, folder, monkeypatch):
    gates = [gatenet.GateKind(gatenet.NFET, 1.0, 0.5), gatenet.GateKind(gatenet.PFET, 1.0, 0.5)]
    return [gatenet.load_job(gates, [gatenet.PolyKind(0.35, 1.0)], CORNER, 3.3, folder).deck]


def gate_charge(pad_bench, folder, monkeypatch):
    kind = gatenet.GateKind(gatenet.NFET, 1.0, 0.5)
    return captured(monkeypatch, lambda: gatenet.gate_charge(kind, CORNER, 3.3, folder))


def single_junctions(pad_bench, folder, monkeypatch):
    return [diffusion.deck(case, CORNER) for case in diffusion.load_cases(CASES / "single_junctions.toml")]


def metal_ties(pad_bench, folder, monkeypatch):
    tie = ("sky130_fd_pr__res_generic_m1", "0.26", "10m")
    return captured(monkeypatch, lambda: characterised.tie_resistances([tie], folder, 1, corners="tt:25"))


LADDER = CASES / "ladder_one_5.spice"


def net_ac(pad_bench, folder, monkeypatch):
    net = moments.read_net(LADDER, "ladder_one_5")
    return [reduction.ac_job(net, LADDER, folder).deck]


def net_tran(pad_bench, folder, monkeypatch):
    net = moments.read_net(LADDER, "ladder_one_5")
    pi, sinks = reduction.reduced_model(net, moments.exact(net))
    return [reduction.tran_job(net, LADDER, pi, sinks, 100.0, folder).deck]


def hd_cells(pad_bench, folder, monkeypatch):
    return [hdcells.session(hdcells.BASE, model_set, folder).job.deck for model_set in hdcells.MODEL_SETS]


# each deck by the package's own code that renders it, as (template, renderer)
RENDERED = {
    "OUT to PAD": ("arc_tran.spice.j2", out_pad),
    "PAD to IN": ("arc_tran.spice.j2", pad_to_in),
    "enable": ("enable_tran.spice.j2", enable),
    "disable": ("disable_tran.spice.j2", disable),
    "pin capacitance": ("cv_ac.spice.j2", pin_capacitance),
    "open pins": ("cv_ac.spice.j2", open_pins),
    "copy check capacitance": ("cv_ac.spice.j2", copy_check_capacitance),
    "cv": ("cv_ac.spice.j2", cv_sweep),
    "ff split": ("offset_tran.spice.j2", ff_split),
    "own session": ("own_tran.spice.j2", own_session),
    "predriver": ("predriver_tran.spice.j2", predriver),
    "gate loads": ("gate_ac.spice.j2", gate_loads),
    "gate charge": ("gate_tran.spice.j2", gate_charge),
    "single junctions": ("junction_ac.spice.j2", single_junctions),
    "metal ties": ("tie_ac.spice.j2", metal_ties),
    "net AC": ("net_ac.spice.j2", net_ac),
    "net transient": ("net_tran.spice.j2", net_tran),
    "hd cells": ("hd_tran.spice.j2", hd_cells),
}


def options_before_control(deck):
    """The words of every .option line ahead of the .control block."""
    head = re.split(r"(?im)^\.control\b", deck, maxsplit=1)[0]
    return [line.split()[1:] for line in head.splitlines() if re.match(r"(?i)\.options?\b", line)]


def test_every_template_is_rendered_or_named():
    templates = {path.name for path in bench.DECKS.glob("*.j2")}
    covered = {template for template, _ in RENDERED.values()} | set(NOT_DECKS)
    assert not templates - covered, f"templates neither rendered nor named as no deck: {sorted(templates - covered)}"
    assert not covered - templates, f"named templates that are not in {bench.DECKS}: {sorted(covered - templates)}"


@pytest.mark.parametrize("case", RENDERED)
def test_deck_names_klu_before_control(case, pad_bench, tmp_path, monkeypatch):
    template, render = RENDERED[case]
    loaded = []
    original = jinja2.Environment.get_template

    def spy(self, name, *args, **kwargs):
        loaded.append(name)
        return original(self, name, *args, **kwargs)

    monkeypatch.setattr(jinja2.Environment, "get_template", spy)
    rendered = render(pad_bench, tmp_path, monkeypatch)
    assert rendered, f"{case} rendered no deck"
    assert template in loaded, f"{case} rendered {loaded}, not {template}"
    for deck in rendered:
        assert re.search(r"(?im)^\.control\b", deck), f"{case}: the deck has no .control block"
        options = options_before_control(deck)
        assert any("klu" in (word.lower() for word in words) for words in options), (
            f"{case}: no .option line ahead of .control names klu ({options})")
