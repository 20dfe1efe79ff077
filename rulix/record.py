import argparse
import json
import sys
from pathlib import Path

GENERATOR = "rulix.layout"


class RecordError(Exception):
    pass


def merge(records: Path, cells: list[str]) -> dict:
    built, failed = {}, {}
    for name in cells:
        record, note = records / f"{name}.json", records / f"{name}.failed"
        if record.exists():
            try:
                entry = json.loads(record.read_text())["cells"][name]
            except (OSError, json.JSONDecodeError, KeyError, TypeError) as error:
                raise RecordError(f"{record}: no record of {name} ({error})") from error
            built[name] = entry
        elif note.exists():
            failed[name] = " ".join(note.read_text().split())
        else:
            failed[name] = f"{name}: not laid out"
    return {"generator": GENERATOR, "cells": built, "failed": failed}


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="rulix.record")
    parser.add_argument("--records", type=Path, default=Path("build/layout"))
    parser.add_argument("--out", type=Path, help="merged record to write")
    parser.add_argument("--check", action="store_true", help="exit 1 when a cell was not built")
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)

    try:
        merged = merge(args.records, args.cells)
    except RecordError as error:
        print(f"rulix.record: {error}", file=sys.stderr)
        return 1
    if args.out:
        args.out.parent.mkdir(parents=True, exist_ok=True)
        args.out.write_text(json.dumps(merged, indent=2) + "\n")
    failed = merged["failed"]
    print(f"rulix.record: {len(merged['cells'])} of {len(args.cells)} cells laid out"
          + (f"; not built: {', '.join(failed)}" if failed else ""))
    for report in failed.values():
        print(f"rulix.record: {report}", file=sys.stderr)
    return 1 if args.check and failed else 0


if __name__ == "__main__":
    sys.exit(main())
