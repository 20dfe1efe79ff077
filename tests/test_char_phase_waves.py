from pathlib import Path

import pytest

from rulix.char import logic, measure
from rulix.char.deck import Corner
from rulix.char.measure import full

ROOT = Path(__file__).resolve().parents[1]
CORNER = Corner("tt", "tt", 1.2, 25.0)
FAST = 0.0186
SLEWS = (0.0186, 2.5074)
LOADS = (0.001,)


class Captured(Exception):
    pass


def runs_of(monkeypatch, runner, job):
    """The runs that a measurement hands to ngspice, which is not started."""
    found = []

    def capture(cell, corner, netlist, runs, root, name, *rest, **keywords):
        found.extend(runs)
        raise Captured

    monkeypatch.setattr(measure, "simulate", capture)
    with pytest.raises(Captured):
        runner(job)
    return found


def edges(wave):
    """Each edge of a wave as (start, end, level reached)."""
    points = wave.points
    return [(a[0], b[0], b[1]) for a, b in zip(points, points[1:]) if a[1] != b[1]]


def assert_rises_once_low(closing_wave, rising_wave, stop: float):
    """The other phase rises at the closing phase's slew from the moment that phase is fully low."""
    (closing,) = edges(closing_wave)
    (rising,) = edges(rising_wave)
    assert rising[0] == pytest.approx(closing[1])
    assert rising[1] - rising[0] == pytest.approx(closing[1] - closing[0])
    assert rising[1] < stop


def latch():
    return logic.from_toml(ROOT / "cells" / "ru_culg_lat_1.toml", 1.0)


def counter():
    cell = logic.from_toml(ROOT / "cells" / "ru_cnt_bit_1.toml", 1.0)
    cell.storage = {"master": ("x0.m1", "x0.m0"), "slave": ("x0.s1", "x0.s0")}
    return cell


def single_phase_latch():
    return logic.Cell(name="kit_latch", ports=("D", "GATE", "Q", "VDD", "VSS"), inputs=("D", "GATE"),
                      outputs=("Q",), function={"Q": "IQ"}, area=1.0,
                      latch={"state": "IQ", "enable": "GATE", "data": "D"}, liberty=True)


def job(cell, kind, **fields):
    return measure.Job(kind=kind, cell=cell, corner=CORNER, netlist=Path("cell.spice"), root=Path("runs"),
                       fast=FAST, **fields)


# ENABLE ARC OF THE LATCH
@pytest.mark.parametrize("slew", SLEWS)
def test_phi2_is_fully_low_as_phi1_begins_to_rise(monkeypatch, slew):
    (run,) = runs_of(monkeypatch, measure.enable_run, job(latch(), "enable", pin="PHI1", slews=(slew,), loads=LOADS))
    opening = [start for start, _, level in edges(run.waves["PHI1"]) if level == 1]
    falls = [(start, end) for start, end, level in edges(run.waves["PHI2"]) if level == 0]
    assert len(opening) == len(falls) == 2
    for begins, (start, end) in zip(opening, falls):
        assert end == pytest.approx(begins)
        assert end - start == pytest.approx(full(FAST))


@pytest.mark.parametrize("slew", SLEWS)
def test_phi2_rises_only_once_phi1_is_fully_low_and_holds_while_d_moves(monkeypatch, slew):
    (run,) = runs_of(monkeypatch, measure.enable_run, job(latch(), "enable", pin="PHI1", slews=(slew,), loads=LOADS))
    closing = [end for _, end, level in edges(run.waves["PHI1"]) if level == 0]
    rises = [(start, end) for start, end, level in edges(run.waves["PHI2"]) if level == 1]
    falls = [start for start, _, level in edges(run.waves["PHI2"]) if level == 0]
    data = edges(run.waves["D"])
    assert len(closing) == len(rises) == len(data) == 2
    for low, (start, end), fall, (d_start, d_end, _) in zip(closing, rises, falls, data):
        assert start == pytest.approx(low)
        assert end < d_start and d_end < fall


def test_a_single_phase_latch_gets_no_other_phase(monkeypatch):
    cell = single_phase_latch()
    (run,) = runs_of(monkeypatch, measure.enable_run, job(cell, "enable", pin="GATE", slews=(0.3294,), loads=LOADS))
    assert set(run.waves) == {"D", "GATE"}


# LATCH CONSTRAINTS
@pytest.mark.parametrize("kind", ["setup", "hold"])
def test_phi2_rises_at_phi1s_slew_once_phi1_is_fully_low(monkeypatch, kind):
    cell = latch()
    constraint = job(cell, kind, pin="D", slews=(0.3294,), related_slews=(0.3294,), loads=LOADS)
    runs = runs_of(monkeypatch, lambda j: measure.trial_run(j, [(0.3294, 0.3294, None)], [0.1], None, "t"),
                   constraint)
    assert_rises_once_low(runs[0].waves["PHI1"], runs[0].waves["PHI2"], runs[0].stop)


@pytest.mark.parametrize("width", [0.2, 1.0])
def test_phi2_leaves_room_for_a_pulse_of_phi1(monkeypatch, width):
    cell = latch()
    pulse = job(cell, "pulse", pin="PHI1", related_slews=(0.3294,), loads=LOADS)
    runs = runs_of(monkeypatch, lambda j: measure.trial_run(j, [(None, 0.3294, 1)], [width], None, "t"), pulse)
    enable, other = edges(runs[0].waves["PHI1"]), edges(runs[0].waves["PHI2"])
    pulse_start, pulse_end = enable[1][0], enable[-1][1]
    assert [level for _, _, level in other] == [1, 0, 1]
    assert other[0][0] == pytest.approx(enable[0][1])
    assert other[1][1] == pytest.approx(pulse_start)
    assert other[2][0] == pytest.approx(pulse_end)
    assert other[2][1] < runs[0].stop


def test_a_single_phase_latch_gets_no_other_phase_in_its_constraint_runs(monkeypatch):
    cell = single_phase_latch()
    setup = job(cell, "setup", pin="D", slews=(0.3294,), related_slews=(0.3294,), loads=LOADS)
    runs = runs_of(monkeypatch, lambda j: measure.trial_run(j, [(0.3294, 0.3294, None)], [0.1], None, "t"), setup)
    pulse = job(cell, "pulse", pin="GATE", related_slews=(0.3294,), loads=LOADS)
    runs += runs_of(monkeypatch, lambda j: measure.trial_run(j, [(None, 0.3294, 1)], [0.5], None, "t"), pulse)
    assert [set(run.waves) for run in runs] == [{"D", "GATE"}, {"D", "GATE"}]


# REGISTER
@pytest.mark.parametrize("slew", SLEWS)
def test_phi1_is_fully_low_as_phi2_begins_to_rise(monkeypatch, slew):
    clock = job(counter(), "clock", pin="PHI2", slews=(slew,), loads=LOADS, state=(("CLR", 0), ("EN", 1)), stored=0)
    (run,) = runs_of(monkeypatch, measure.clock_run, clock)
    (closing,) = edges(run.waves["PHI1"])
    (opening,) = edges(run.waves["PHI2"])
    assert closing[1] == pytest.approx(opening[0])
    assert closing[1] - closing[0] == pytest.approx(full(FAST))
    assert opening[1] - opening[0] == pytest.approx(full(slew))
    assert run.initial == {"x0.s1": 0, "x0.s0": 1}


def test_register_constraint_raises_phi2_once_phi1_is_fully_low(monkeypatch):
    race = ("EN", "setup", True, (("CLR", 0),))
    constraint = job(counter(), "constraints", pin="all", slews=(0.3294,), related_slews=(0.3294,), loads=LOADS,
                     stored=0, races=(race,))
    runs = runs_of(monkeypatch, lambda j: measure.register_trial_run(j, [(race, 0.3294, 0.3294)], [0.5], None, "t"),
                   constraint)
    assert_rises_once_low(runs[0].waves["PHI1"], runs[0].waves["PHI2"], runs[0].stop)

