import json
import os
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "char"))

import hand_figures  # noqa: E402

CELL = "sg13g2_inv_1"
CORNER = "tt"
DELAY_POINT = (0.0186, 0.0648)
ENERGY_POINT = (2.5074, 0.001)
FAST_POINT = (0.0186, 0.001)
# The hand integral leaves out effects of a few per cent at this load, such as the coupling charge that the
# opposite device hands back and the short circuit during the ramp, and the band stays well inside the 24 %
# by which the rise exceeds the fall.
DELAY_BAND = 0.10
# Taking the through current at full drain voltage overstates it, and the ramp's finite length brings back
# part of the load's and the output's own C V^2, each up to about a fifth of the figure, while 0.75 to 1.25
# still spans less than a factor of 2.
ENERGY_BAND = 0.25


def needs_tools():
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    for tool in ("ngspice", "signoff"):
        assert shutil.which(tool), f"{tool} is not on PATH"


def run(command: list):
    environment = dict(os.environ, PDK="ihp-sg13g2")
    finished = subprocess.run([str(word) for word in command], cwd=ROOT, env=environment, capture_output=True,
                              text=True)
    assert finished.returncode == 0, (f"{' '.join(str(word) for word in command)} exited with "
                                      f"{finished.returncode}\n{finished.stdout}{finished.stderr}")


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    """rulix.char's tables of the cell at tt, and the hand model's cell and device sweeps, all from one
    extraction made here."""
    needs_tools()
    work = tmp_path_factory.mktemp("char_hand")
    extracted = work / "extracted"
    run(["signoff", "extract", "signoff/rulix.toml", CELL, "--to", extracted, "--out", work / "signoff"])
    run([sys.executable, "-m", "rulix.char", "--kit-cells", CELL, "--only", CORNER,
         "--corners", "signoff/rulix.limits.toml", "--extracted", extracted, "--work", work / "char",
         "--lib", work / "lib", "--lef", work / "lef", "--jobs", "1"])
    record = json.loads((work / "char" / "tables" / CORNER / f"{CELL}.json").read_text())
    cell = hand_figures.inverter(extracted / f"{CELL}.spice", CELL)
    return record, cell, hand_figures.sweeps(cell, work / "hand")


def figure(record: dict, table: str, point: tuple) -> float:
    arcs = [arc for arc in record["arcs"] if (arc["pin"], arc["output"]) == ("A", "Y")]
    assert len(arcs) == 1, f"{len(arcs)} arcs from A to Y"
    slew, load = point
    assert slew in record["slews"] and load in record["loads"], f"no point at {slew} ns, {load} pF"
    return arcs[0]["tables"][table][record["slews"].index(slew)][record["loads"].index(load)]


def within(char: float, hand: float, band: float) -> bool:
    return abs(char / hand - 1) <= band


# CORNER
def test_tt_corner_is_the_hand_models_corner():
    corners = tomllib.loads((ROOT / "signoff" / "rulix.limits.toml").read_text())["corner"]
    tt = next(corner for corner in corners if corner["name"] == CORNER)
    assert f"mos_{tt['process']}" == hand_figures.SECTION
    assert float(tt["vdd"]) == hand_figures.VDD
    assert float(tt["temp"]) == hand_figures.TEMPERATURE


# DELAY
def test_fall_delay_matches_hand(figures):
    record, cell, sweep = figures
    slew, load = DELAY_POINT
    hand = hand_figures.fall_delay(cell, sweep, slew * 1e-9, load * 1e-12) * 1e9
    char = figure(record, "cell_fall", DELAY_POINT)
    assert within(char, hand, DELAY_BAND), f"cell_fall {char:.4f} ns, hand {hand:.4f} ns"


def test_rise_delay_matches_hand(figures):
    record, cell, sweep = figures
    slew, load = DELAY_POINT
    hand = hand_figures.rise_delay(cell, sweep, slew * 1e-9, load * 1e-12) * 1e9
    char = figure(record, "cell_rise", DELAY_POINT)
    assert within(char, hand, DELAY_BAND), f"cell_rise {char:.4f} ns, hand {hand:.4f} ns"


def test_rise_is_slower_than_fall_by_hand_and_in_the_table(figures):
    record, cell, sweep = figures
    slew, load = DELAY_POINT[0] * 1e-9, DELAY_POINT[1] * 1e-12
    assert hand_figures.rise_delay(cell, sweep, slew, load) > hand_figures.fall_delay(cell, sweep, slew, load)
    assert figure(record, "cell_rise", DELAY_POINT) > figure(record, "cell_fall", DELAY_POINT)


# ENERGY
def test_cycle_energy_matches_hand(figures):
    record, _, sweep = figures
    slew, load = ENERGY_POINT
    hand = hand_figures.cycle_energy(sweep, slew * 1e-9, load * 1e-12) * 1e12
    char = figure(record, "rise_power", ENERGY_POINT) + figure(record, "fall_power", ENERGY_POINT)
    assert within(char, hand, ENERGY_BAND), f"rise_power + fall_power {char:.5f} pJ, hand {hand:.5f} pJ"


def test_output_rise_draws_more_energy_than_the_fall(figures):
    # On a fast edge the supply charges the output's own capacitance when the output rises. When it falls
    # the supply feeds only a short circuit and takes back the input's coupling charge.
    record, _, _ = figures
    assert figure(record, "rise_power", FAST_POINT) > figure(record, "fall_power", FAST_POINT)


# KIT CARDS
def write_models(folder: Path, corner: str, card: str) -> Path:
    (folder / "cornerMOSlv.lib").write_text(corner)
    (folder / "sg13g2_moslv_parm.lib").write_text(card)
    return folder


CORNER_FILE = ".LIB mos_tt\n  .param sg13g2_lv_nmos_cjorbot= 2.0000\n.ENDL mos_tt\n"
CARD_LINES = ("+ cjorbot = '0.001*sg13g2_lv_nmos_cjorbot'  vbirbot = 0.7  pbot = 0.3\n"
              "+ cjorsti = 2e-11  vbirsti = 0.8  psti = 0.27  cjorgat = 3e-11  vbirgat = 2.0  pgat = 0.5\n"
              "+ epsroxo = 3.9  toxovo = 2e-09  lov = '3e-08 -((1-pre_layout)*9e-09 )'  cfrw = '2e-16 / ng'\n")


def kit_models(folder: Path, corner: str = CORNER_FILE, lines: str = CARD_LINES) -> Path:
    card = "".join(f".model {name} psp103va type = +1\n{lines}" for name in hand_figures.CARD_NAMES.values())
    return write_models(folder, corner, card)


def test_cards_take_the_corner_multiplier_and_the_extracted_overlap(tmp_path):
    card = hand_figures.read_cards(kit_models(tmp_path), "mos_tt")["sg13_lv_nmos"]
    assert card.bottom == pytest.approx((0.002, 0.7, 0.3))
    assert card.overlap == pytest.approx(3e-08)
    assert card.overlap_cut == pytest.approx(9e-09)
    assert card.fringe == pytest.approx(2e-16)


def test_cards_without_the_corner_section_fail(tmp_path):
    with pytest.raises(hand_figures.BenchError, match="no section mos_ss"):
        hand_figures.read_cards(kit_models(tmp_path), "mos_ss")


def test_card_without_a_parameter_fails(tmp_path):
    with pytest.raises(hand_figures.BenchError, match="no pgat"):
        hand_figures.read_cards(kit_models(tmp_path, lines=CARD_LINES.replace("pgat = 0.5", "")), "mos_tt")


def test_card_expression_with_an_unknown_name_fails(tmp_path):
    lines = CARD_LINES.replace("'2e-16 / ng'", "'2e-16 / nf'")
    with pytest.raises(hand_figures.BenchError, match="needs nf"):
        hand_figures.read_cards(kit_models(tmp_path, lines=lines), "mos_tt")
