import re

import pytest

from conftest import ROOT, block_def
from rulix import uses

LIMITS = ROOT / "signoff" / "rulix.limits.toml"
PENDING = ROOT / "signoff" / "pending"
BLOCK_DEF = ROOT / "build" / "block" / "6_final.def"


def stand_ins() -> dict[str, str]:
    """Locked cells that a kit stand-in replaces in the block, from signoff/pending."""
    rows = {}
    for line in PENDING.read_text().splitlines():
        match = re.match(r"plan:block:(\S+)\s+(.*)", line)
        if match:
            rows[match.group(1)] = match.group(2)
    return rows


# READER
COMPONENTS = [("counter_bit_0", "ru_cnt_bit_1"), ("counter_bit_1", "ru_cnt_bit_1"),
              ("enable_gate", "ru_culg_nand3_1"), ("sync_master", "sg13g2_dlhq_1"),
              ("FILLER_0_0", "sg13g2_fill_2")]
TEXT = block_def(COMPONENTS)


def written(tmp_path, text=TEXT):
    path = tmp_path / "block.def"
    path.write_text(text)
    return path


def test_components_are_counted_by_master(tmp_path):
    # A placement may run on to the next line, as ORFS writes a filler's source
    text = TEXT.replace("FILLER_0_0 sg13g2_fill_2 +", "FILLER_0_0 sg13g2_fill_2\n      + SOURCE DIST +")
    found = uses.masters(written(tmp_path, text))
    assert found == {"ru_cnt_bit_1": 2, "ru_culg_nand3_1": 1, "sg13g2_dlhq_1": 1, "sg13g2_fill_2": 1}


def test_locked_cells_without_an_instance_are_named_in_lock_order(tmp_path):
    found = uses.masters(written(tmp_path))
    cells = ["ru_culg_lat_1", "ru_cnt_bit_1", "ru_culg_nand3_1", "ru_culg_xor3_1"]
    assert uses.unused(cells, found) == ["ru_culg_lat_1", "ru_culg_xor3_1"]
    assert uses.unused(list(reversed(cells)), found) == ["ru_culg_xor3_1", "ru_culg_lat_1"]


@pytest.mark.parametrize("old, new, error", [
    ("COMPONENTS 5 ;", "", "no COMPONENTS"),
    ("COMPONENTS 5 ;", "COMPONENTS 6 ;", "declares 6 and lists 5"),
    ("    - enable_gate", "    enable_gate", "unparsed line"),
    ("END COMPONENTS\nEND DESIGN\n", "", "COMPONENTS has no END"),
])
def test_a_garbled_def_fails(tmp_path, old, new, error):
    with pytest.raises(uses.UsesError, match=error):
        uses.masters(written(tmp_path, TEXT.replace(old, new)))


def test_a_missing_def_fails(tmp_path):
    with pytest.raises(uses.UsesError):
        uses.masters(tmp_path / "absent.def")


def test_the_command_fails_and_names_the_unused_cells(capsys, tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[library]\ncells = ["ru_cnt_bit_1", "ru_culg_lat_1"]\n')
    assert uses.main([str(written(tmp_path)), "--limits", str(limits)]) == 1
    assert "no instance of ru_culg_lat_1" in capsys.readouterr().out


# THE ROUTED BLOCK
# Each locked cell must have an instance of its own in the routed block. A
# cell that a kit stand-in still replaces is a listed miss, with its pending
# row as the reason, and it fails once the cell is placed so that the row is
# removed with it.
@pytest.mark.parametrize("cell", uses.locked_cells(LIMITS))
def test_every_locked_cell_has_an_instance_in_the_block(cell):
    assert BLOCK_DEF.exists(), f"{BLOCK_DEF} is missing; make block writes it"
    placed = uses.masters(BLOCK_DEF).get(cell, 0) > 0
    pending = stand_ins()
    if cell in pending:
        assert not placed, f"{cell} is placed in the block, so its plan:block row must go"
        pytest.xfail(pending[cell])
    assert placed, f"{cell} has no instance in the block"


# Clock tree synthesis clones the clock generator's inverters to their loads
# and removes the originals, so a clone named NAME_N of the same master
# stands for NAME.
def test_every_instance_of_the_netlist_survives_the_flow():
    netlist = (ROOT / "blocks" / "pixel_counter" / "pixel_counter.v").read_text()
    written = dict((name, master) for master, name in
                   re.findall(r"^\s+((?:ru|sg13g2)_\w+)\s+(\w+)\s*\(", netlist, re.M))
    assert len(written) > 40
    placed = dict(re.findall(r"^\s*-\s+(\S+)\s+(\S+)", BLOCK_DEF.read_text(), re.M))
    lost = []
    for name, master in written.items():
        clones = [other for other in placed if re.fullmatch(rf"{name}(_\d+)?", other)]
        if not clones or any(placed[clone] != master for clone in clones):
            lost.append(name)
    assert lost == []
