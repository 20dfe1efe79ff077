import re
import tomllib
from importlib import metadata
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PIN = re.compile(r"^([A-Za-z0-9_.-]+)==([0-9][A-Za-z0-9_.]*)$")


def pins() -> dict[str, str]:
    project = tomllib.loads((ROOT / "pyproject.toml").read_text())["project"]
    found = {}
    for line in project["dependencies"] + project["optional-dependencies"]["test"]:
        match = PIN.match(line)
        assert match, f"not pinned: {line}"
        found[match[1]] = match[2]
    return found


def test_installed_versions_are_the_pinned_ones():
    wrong = {name: metadata.version(name) for name, version in pins().items() if metadata.version(name) != version}
    assert not wrong


def test_layout_packages_are_pinned():
    assert {"PDKMaster", "pdkmaster-io-klayout", "c4m-pdk-ihpsg13g2", "c4m-flexcell", "klayout"} <= set(pins())
