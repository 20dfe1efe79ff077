import json
from pathlib import Path

import pytest

from rulix.readme import BEGIN, END, ReadmeError, function, main, read_record, replace, table

LIBRARY = ["ru_culg_nand3_1", "ru_other_1"]
CELLS = __import__("pathlib").Path(__file__).resolve().parents[1] / "cells"


def record(tmp_path, cells):
    path = tmp_path / "layout_paths.json"
    path.write_text(json.dumps({"generator": "rulix.layout", "cells": cells}))
    return path


def entry(path="PDKMaster", sites=11, stopped=""):
    return {"path": path, "sites": sites, "pdkmaster_stopped": stopped}


def test_built_cell_names_its_path_and_the_rest_are_not_built(tmp_path):
    lines = table(LIBRARY, read_record(record(tmp_path, {"ru_culg_nand3_1": entry()})), CELLS)
    assert lines[0] == BEGIN and lines[-1] == END
    assert lines[3] == "| ru_culg_nand3_1 | Y = !(A & B & C), Y_N = A & B & C | built, 11 sites | PDKMaster |  |"
    assert lines[4] == "| ru_other_1 | | not built | | |"


def test_fallback_gives_its_reason(tmp_path):
    cells = {"ru_culg_nand3_1": entry("klayout.db", 12, "PDKMaster draws Gat.c at 0.18 um | x")}
    lines = table(LIBRARY, read_record(record(tmp_path, cells)), CELLS)
    assert "| klayout.db | PDKMaster draws Gat.c at 0.18 um \\| x |" in lines[3]


@pytest.mark.parametrize("cells", [
    {"ru_culg_nand3_1": entry("klayout.db")},
    {"ru_culg_nand3_1": entry(stopped="a reason")},
    {"ru_culg_nand3_1": entry("magic")},
    {"ru_culg_nand3_1": entry(sites="11")},
    {"ru_culg_nand3_1": {"path": "PDKMaster", "sites": 11}},
])
def test_garbled_record_fails(tmp_path, cells):
    with pytest.raises(ReadmeError):
        read_record(record(tmp_path, cells))


def test_missing_record_fails(tmp_path):
    with pytest.raises(ReadmeError):
        read_record(tmp_path / "layout_paths.json")


def test_cell_outside_the_library_fails(tmp_path):
    with pytest.raises(ReadmeError, match="ru_stray_1"):
        table(LIBRARY, read_record(record(tmp_path, {"ru_stray_1": entry()})), CELLS)


def test_table_replaces_only_its_own_lines():
    text = f"# Rulix\n\nbefore\n{BEGIN}\n| old |\n{END}\nafter\n"
    assert replace(text, [BEGIN, "| new |", END], "README.md") == f"# Rulix\n\nbefore\n{BEGIN}\n| new |\n{END}\nafter\n"


@pytest.mark.parametrize("text", ["no markers\n", f"{BEGIN}\n{BEGIN}\n{END}\n", f"{END}\n{BEGIN}\n"])
def test_markers_missing_twice_or_reversed_fail(text):
    with pytest.raises(ReadmeError):
        replace(text, [BEGIN, END], "README.md")


def test_command_writes_nothing_on_a_garbled_record(tmp_path):
    path = tmp_path / "layout_paths.json"
    path.write_text("{")
    readme = tmp_path / "README.md"
    readme.write_text(f"{BEGIN}\n{END}\n")
    out = tmp_path / "out.md"
    assert main(["--record", str(path), "--readme", str(readme), "--out", str(out)]) == 1
    assert not out.exists()


def test_latch_names_its_enable_and_data():
    text = function(Path(__file__).resolve().parents[1] / "cells" / "ru_culg_lat_1.toml")
    assert text == "IQ = D while PHI1 is high, else held; Q = IQ, Q_N = !IQ"
