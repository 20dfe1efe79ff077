import os
import shutil
import subprocess

import pytest

from conftest import CASES, ROOT

SCRIPT = ROOT / "scripts" / "block-sim"
BLOCK = ROOT / "blocks" / "pixel_counter"
STUBS = CASES / "block_sim"
MISSING_KIT = ROOT.parent / "nokit"
CELL_MODELS = sorted((ROOT / "verilog").glob("*.v"))


def kit_models():
    folder = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "verilog")
    return [os.path.join(folder, "sg13g2_stdcell.v"), os.path.join(folder, "sg13g2_udp.v")]


def block_sim(out, top, *sources, path=None):
    # A missing simulator is a failure here, never a skip
    assert shutil.which("iverilog") and shutil.which("vvp"), "iverilog or vvp is not on PATH"
    env = dict(os.environ, PATH=path) if path else None
    result = subprocess.run([str(SCRIPT), str(out), top, *map(str, sources)], cwd=ROOT, env=env,
                            capture_output=True, text=True, timeout=120)
    return result.returncode, result.stdout + result.stderr


def pixel_counter(out, netlist=BLOCK / "pixel_counter.v"):
    return block_sim(out, "tb_pixel_counter", BLOCK / "tb_pixel_counter.v", netlist, *CELL_MODELS, *kit_models())


# PIXEL COUNTER
def test_the_committed_netlist_passes_every_case(tmp_path):
    status, output = pixel_counter(tmp_path)
    assert status == 0, output
    assert "summary: 8 cases, 8 passed, 0 failed" in output
    assert output.count(": PASS (") == 8
    assert "block-sim: PASS, 8 cases" in output


def test_the_harmless_icarus_lines_are_left_out(tmp_path):
    status, output = pixel_counter(tmp_path)
    assert status == 0, output
    assert "sorry: ifnone" not in output and "Timing checks are not supported" not in output
    assert "sorry: ifnone" in (tmp_path / "compile.txt").read_text()


def test_the_carry_skip_fault_fails(tmp_path):
    netlist = tmp_path / "blocks" / "pixel_counter" / "pixel_counter.v"
    netlist.parent.mkdir(parents=True)
    shutil.copy(BLOCK / "pixel_counter.v", netlist)
    patched = subprocess.run(["patch", "-p1", "--quiet", "-i", str(ROOT / "tests" / "faults" / "carry_skip.patch")],
                             cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert patched.returncode == 0, patched.stdout + patched.stderr

    status, output = pixel_counter(tmp_path / "build", netlist)
    assert status == 1, output
    assert "hits across the clock phase: FAIL at check 4 of 16, expected Q=04" in output
    assert "block-sim: FAIL" in output


# VERDICT OF THE SCRIPT
def test_a_bench_that_passes_its_one_case_passes(tmp_path):
    status, output = block_sim(tmp_path, "passing", STUBS / "passing.v")
    assert status == 0, output
    assert "block-sim: PASS, 1 cases" in output


@pytest.mark.parametrize("bench, says", [
    ("failing", "vvp exited with 1"),
    ("failed_but_finished", "summary: 2 cases, 1 passed, 1 failed"),
    ("no_summary", "the bench printed no single summary line"),
    ("two_summaries", "the bench printed no single summary line"),
    ("garbled_summary", "unread summary line"),
    ("no_cases", "summary: 0 cases"),
    ("fail_line_only", "a case failed although the summary says none did"),
])
def test_a_bench_that_fails_or_says_too_little_fails(tmp_path, bench, says):
    status, output = block_sim(tmp_path, bench, STUBS / f"{bench}.v")
    assert status == 1, output
    assert f"block-sim: FAIL, {says}" in output


def test_a_compile_error_fails_and_is_shown(tmp_path):
    status, output = block_sim(tmp_path, "syntax_error", STUBS / "syntax_error.v")
    assert status == 1, output
    assert "syntax_error.v:5: syntax error" in output
    assert "block-sim: FAIL, iverilog exited with" in output


def test_a_missing_model_fails(tmp_path):
    status, output = block_sim(tmp_path, "passing", STUBS / "passing.v", MISSING_KIT / "sg13g2_stdcell.v")
    assert status == 1, output
    assert "block-sim: FAIL, iverilog exited with" in output


def test_a_missing_simulator_fails(tmp_path):
    tools = tmp_path / "tools"
    tools.mkdir()
    for tool in ("bash", "env", "mkdir", "rm", "grep", "cat", "vvp"):
        (tools / tool).symlink_to(shutil.which(tool))
    status, output = block_sim(tmp_path / "out", "passing", STUBS / "passing.v", path=str(tools))
    assert status == 1, output
    assert "block-sim: iverilog is not on PATH" in output
