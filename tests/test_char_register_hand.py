from pathlib import Path

import numpy
import pytest
from conftest import schematic_in

from rulix import spice_run
from rulix.char import __main__ as char
from rulix.char import deck, logic, measure

ROOT = Path(__file__).resolve().parents[1]
COUNTER = ROOT / "cells" / "ru_cnt_bit_1.toml"
# The middle of the constraint grid, where the register's constraints are searched
SLEW = 0.3294
FAST = 0.0186
LOAD = 0.001
CLOCK = 3.0
# The register starts cleared with CLR low, so EN rising before PHI1 falls makes Q rise at the edge
RACE = ("EN", "setup", True, (("CLR", 0),))
EARLY = 1.5
# Within a step of the search the figure may lie past the boundary, and the second deck runs at
# the characterisation's fine tolerances, so the push-out at the figure is allowed 2 %.
PUSH_OUT = 0.02
SHORT = 0.7


@pytest.fixture(scope="module")
def schematic(tmp_path_factory):
    folder = tmp_path_factory.mktemp("register_hand")
    return folder, schematic_in(folder, COUNTER)


def tt():
    return next(corner for corner in char.corners(ROOT / "signoff" / "rulix.limits.toml") if corner.name == "tt")


def characterised(folder: Path, path: Path) -> float:
    cell = logic.from_toml(COUNTER, 1.0)
    cell.ports = logic.subckt_ports(path, cell.name)
    cell.storage = deck.storage_paths(path, cell)
    job = measure.Job(kind="constraints", cell=cell, corner=tt(), netlist=path, root=folder / "runs", pin="all",
                      slews=(SLEW,), related_slews=(SLEW,), loads=(LOAD,), fast=FAST, stored=0, races=(RACE,))
    (race, _, _, figure), = measure.run(job)["values"]
    assert race == RACE
    return figure


def ramp(start: float, middle: float, slew: float, rising: bool, vdd: float) -> str:
    """A straight edge whose 20 % to 80 % time is slew, as PWL points in seconds and volts."""
    half = slew / 0.6 / 2
    low, high = (0.0, vdd) if rising else (vdd, 0.0)
    points = [(0.0, low), (middle - half, low), (middle + half, high)]
    return " ".join(f"{time * 1e-9:.6e} {volts:g}" for time, volts in points)


def second_simulation(folder: Path, path: Path, setups: list) -> list:
    """Q's and Q_N's waveforms with EN rising each given time before PHI1 falls, from a deck
    written here apart from rulix.char, with the cleared state set on the slave's nodes by its own .ic.
    PHI2 rises at PHI1's slew once PHI1 is fully low."""
    corner = tt()
    models = spice_run.kit_folder() / "models"
    vdd = corner.vdd
    lines = [
        "* second simulation of the setup of EN",
        f".lib {models / 'cornerMOSlv.lib'} mos_{corner.process}",
        f".temp {corner.temp:g}",
        f".include {path}",
        ".option klu method=gear reltol=1e-3 trtol=0.15 chgtol=1e-16 abstol=1e-12",
        f".ic v(x0.xslave.f)=0 v(x0.xslave.f_n)={vdd:g}",
        "x0 en en_n clr phi1 phi2 q q_n co co_n vdd 0 ru_cnt_bit_1",
        f"vdd vdd 0 {vdd:g}",
        "vclr clr 0 0",
        f"vphi1 phi1 0 pwl({ramp(0, CLOCK, SLEW, False, vdd)})",
        f"vphi2 phi2 0 pwl({ramp(0, CLOCK + SLEW / 0.6, SLEW, True, vdd)})",
        f"ven en 0 pwl({ramp(0, CLOCK - setups[0], SLEW, True, vdd)})",
        f"ven_n en_n 0 pwl({ramp(0, CLOCK - setups[0], SLEW, False, vdd)})",
    ]
    lines += [f"c{out} {out} 0 {LOAD}p" for out in ("q", "q_n", "co", "co_n")]
    lines += [".control"]
    for index, setup in enumerate(setups):
        if index:
            lines += [f"alter @ven[pwl] = [ {ramp(0, CLOCK - setup, SLEW, True, vdd)} ]",
                      f"alter @ven_n[pwl] = [ {ramp(0, CLOCK - setup, SLEW, False, vdd)} ]"]
        lines += [f"tran 5e-12 {CLOCK + 2.0}e-9", f"wrdata q{index}.txt v(q) v(q_n)", "destroy all"]
    lines += [".endc", ".end", ""]
    spice_run.write_spiceinit(folder)
    (folder / "hand.sp").write_text("\n".join(lines))
    spice_run.run_ngspice(folder, "hand.sp")
    waves = []
    for index in range(len(setups)):
        table = numpy.loadtxt(folder / f"q{index}.txt", ndmin=2)
        # wrdata writes a time column before each vector
        waves.append({"Q": (table[:, 0] * 1e9, table[:, 1]), "Q_N": (table[:, 2] * 1e9, table[:, 3])})
    return waves


def delay(wave, vdd: float, rising: bool) -> float | None:
    """From PHI1's fall to the first pass through half the supply, or None where there is none."""
    times, volts = wave
    past = numpy.nonzero(volts >= vdd / 2 if rising else volts <= vdd / 2)[0]
    if not len(past) or past[0] == 0:
        return None
    k = past[0]
    crossed = times[k - 1] + (times[k] - times[k - 1]) * (vdd / 2 - volts[k - 1]) / (volts[k] - volts[k - 1])
    return crossed - CLOCK


def test_setup_of_en_stores_at_its_figure_and_not_short_of_it(schematic):
    folder, path = schematic
    figure = characterised(folder, path)
    assert 0.0 < figure < EARLY
    runs = dict(zip(("early", "at", "short"), second_simulation(folder, path, [EARLY, figure, SHORT * figure])))
    vdd = tt().vdd
    for out, rising in (("Q", True), ("Q_N", False)):
        reference = delay(runs["early"][out], vdd, rising)
        assert reference is not None and reference > 0, f"{out} does not move with EN {EARLY} ns before the edge"
        found = delay(runs["at"][out], vdd, rising)
        assert found is not None, f"{out} does not move with EN {figure:.4f} ns before the edge"
        assert found <= (1 + PUSH_OUT) * reference, f"{out}: {found:.4f} ns at the figure, {reference:.4f} ns well before"
    late = delay(runs["short"]["Q"], vdd, True)
    assert late is None or late > (1 + PUSH_OUT) * delay(runs["early"]["Q"], vdd, True), \
        f"Q still rises in {late:.4f} ns with EN {SHORT * figure:.4f} ns before the edge"
