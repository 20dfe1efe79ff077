import argparse
import re
import sys
import tomllib
from collections import Counter
from pathlib import Path

COMPONENT = re.compile(r"^-\s+(\S+)\s+(\S+)(?:\s|;|$)")


class UsesError(Exception):
    pass


def masters(path: Path) -> Counter:
    """Instances of each master in a DEF's COMPONENTS section."""
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise UsesError(f"{path}: {error.strerror}") from error
    start = next((i for i, line in enumerate(lines) if re.match(r"\s*COMPONENTS\s+\d+\s*;", line)), None)
    if start is None:
        raise UsesError(f"{path}: no COMPONENTS section")
    declared = int(lines[start].split()[1])
    found = Counter()
    for number, line in enumerate(lines[start + 1:], start + 2):
        text = line.strip()
        if text.startswith("END COMPONENTS"):
            break
        if not text.startswith("-"):
            # A component's placement continues on the following lines
            if text.startswith("+") or not text:
                continue
            raise UsesError(f"{path}:{number}: unparsed line in COMPONENTS: {text}")
        match = COMPONENT.match(text)
        if not match:
            raise UsesError(f"{path}:{number}: unparsed component: {text}")
        found[match.group(2)] += 1
    else:
        raise UsesError(f"{path}: COMPONENTS has no END")
    if sum(found.values()) != declared:
        raise UsesError(f"{path}: COMPONENTS declares {declared} and lists {sum(found.values())}")
    return found


def locked_cells(path: Path) -> list[str]:
    try:
        cells = tomllib.loads(path.read_text())["library"]["cells"]
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise UsesError(f"{path}: no library.cells ({error})") from error
    if not cells:
        raise UsesError(f"{path}: library.cells is empty")
    return cells


def unused(cells: list[str], found: Counter) -> list[str]:
    return [cell for cell in cells if not found.get(cell)]


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="rulix.uses")
    parser.add_argument("def_file", type=Path)
    parser.add_argument("--limits", type=Path, default=Path("signoff/rulix.limits.toml"))
    args = parser.parse_args(argv)
    try:
        found = masters(args.def_file)
        cells = locked_cells(args.limits)
    except UsesError as error:
        print(f"rulix.uses: {error}", file=sys.stderr)
        return 1
    for cell in cells:
        print(f"{cell:20} {found.get(cell, 0):3} instances")
    missing = unused(cells, found)
    if missing:
        print(f"rulix.uses: no instance of {', '.join(missing)}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
