"""Whole-filter testbenches written out for each top level, under build/benches/TOP/.

A deck on the harness (benches/harness.inc) gets the top level's own file from
benches/top right after its title line, which instantiates xdut and its section probes. The
decks themselves are the same for the fourth and the sixth order.
"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TOPS = ("hydrofilter", "hydrofilter6")
SOURCES = ("benches", "sweeps")


def with_top(text, top, source):
    title, *body = text.splitlines()
    lines = [title, f"* written by hydrofilter/benches.py from {source} for {top}", f".include benches/top/{top}.inc"]
    return "\n".join(lines + body) + "\n"


def filter_decks(root=ROOT):
    decks = {}
    for folder in SOURCES:
        for path in sorted((root / folder).glob("*.sp")):
            if ".include benches/harness.inc" not in path.read_text().splitlines():
                continue
            if path.name in decks:
                raise SystemExit(f"two decks are named {path.name}: {decks[path.name]} and {path}")
            decks[path.name] = path
    return decks


def main(argv):
    out = Path(argv[1]) if len(argv) > 1 else ROOT / "build/benches"
    decks = filter_decks()
    for top in TOPS:
        if not (ROOT / "benches/top" / f"{top}.inc").exists():
            raise SystemExit(f"benches/top/{top}.inc is missing")
        folder = out / top
        folder.mkdir(parents=True, exist_ok=True)
        for stale in folder.glob("*.sp"):
            stale.unlink()
        for name, path in decks.items():
            source = path.relative_to(ROOT).as_posix()
            (folder / name).write_text(with_top(path.read_text(), top, source))
    print(f"{len(decks)} decks for {', '.join(TOPS)} in {out.relative_to(ROOT) if out.is_relative_to(ROOT) else out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
