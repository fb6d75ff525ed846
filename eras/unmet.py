"""The list of unmet figures (unmet.yaml) and the rule that every skip names one of its rows."""
from __future__ import annotations

import re
from pathlib import Path

import yaml

REPO = Path(__file__).resolve().parents[1]
FIELDS = ("id", "figure", "target", "measured", "why")
SKIP = re.compile(r"pytest\.(mark\.)?(skip|xfail|skipif|importorskip)\b|@unittest\.skip")


def load(path: Path = REPO / "unmet.yaml") -> list[dict]:
    data = yaml.safe_load(Path(path).read_text()) or {}
    rows = data.get("unmet")
    if not isinstance(rows, list):
        raise ValueError(f"{path}: expected a list under 'unmet'")
    for r in rows:
        missing = [f for f in FIELDS if not str(r.get(f, "")).strip()]
        if missing:
            raise ValueError(f"{path}: row {r.get('id', '?')} lacks {', '.join(missing)}")
    return rows


def unnamed_skips(test_dir: Path, ids: set[str]) -> list[str]:
    """Lines of tests that skip or xfail without naming a row of the unmet list."""
    bad = []
    for f in sorted(Path(test_dir).rglob("*.py")):
        for i, line in enumerate(f.read_text().splitlines(), 1):
            if SKIP.search(line):
                named = re.findall(r"unmet:([A-Za-z0-9_.-]+)", line)
                if not named or any(n not in ids for n in named):
                    bad.append(f"{f}:{i}: {line.strip()}")
    return bad


def report(rows: list[dict]) -> str:
    if not rows:
        return "unmet.yaml: no unmet figures"
    out = [f"unmet.yaml: {len(rows)} unmet figure(s)"]
    for r in rows:
        out.append(f"- {r['id']}: {r['figure']}: target {r['target']}, measured {r['measured']} ({r['why']})")
    return "\n".join(out)


ITEMS = REPO / "spec" / "items.yaml"


def items(path: Path = ITEMS) -> dict:
    """spec/items.yaml: the specification's items, each id once; cells with their registry cells and stage."""
    data = yaml.safe_load(Path(path).read_text()) or {}
    stages, rows = data.get("stages"), data.get("cells")
    if not isinstance(stages, list) or not isinstance(rows, list):
        raise ValueError(f"{path}: expected lists under 'stages' and 'cells'")
    ids = [r.get("id") for r in rows]
    dup = sorted({i for i in ids if ids.count(i) > 1})
    if dup:
        raise ValueError(f"{path}: ids written twice: {', '.join(dup)}")
    for r in rows:
        if r.get("stage") not in stages or not isinstance(r.get("cells"), list):
            raise ValueError(f"{path}: item {r.get('id', '?')} needs a stage of {stages} and a list of cells")
    return data


def stage_of(cell: str, path: Path = ITEMS) -> str:
    """The CI stage of a registry cell (spec/items.yaml); a cell no item names is an error."""
    for r in items(path)["cells"]:
        if cell in r["cells"]:
            return r["stage"]
    raise KeyError(f"cell '{cell}' is in no item of {path}")


def stage_may_be_empty(stage: str, rows: list[dict], path: Path = ITEMS) -> list[str]:
    """Why ``stage`` may not be empty: its cell items that are built (they have tests to run) or that
    no unmet row names.  Empty list: every cell item of the stage waits on a row of the unmet list."""
    data = items(path)
    if stage not in data["stages"]:
        raise KeyError(f"unknown stage '{stage}' (stages: {', '.join(data['stages'])})")
    ids = {r["id"] for r in rows}
    bad = []
    for r in data["cells"]:
        if r["stage"] != stage:
            continue
        if r["cells"]:
            bad.append(f"{r['id']} is built ({', '.join(r['cells'])}): stage {stage} must run its tests")
        elif r["id"] not in ids:
            bad.append(f"{r['id']} is not built and no row of unmet.yaml names it")
    if not any(r["stage"] == stage for r in data["cells"]):
        bad.append(f"stage {stage} has no cell item in {path}")
    return bad


def main(argv: list[str] | None = None) -> int:
    import argparse
    p = argparse.ArgumentParser(prog="python -m eras.unmet", description="Print the unmet list (unmet.yaml).")
    p.add_argument("--stage-may-be-empty", metavar="STAGE",
                   help="exit 0 only if every cell item of STAGE (spec/items.yaml) is an unmet row")
    args = p.parse_args(argv)
    rows = load()
    if args.stage_may_be_empty:
        bad = stage_may_be_empty(args.stage_may_be_empty, rows)
        for b in bad:
            print(f"stage {args.stage_may_be_empty} has no tests, but {b}")
        return 1 if bad else 0
    print(report(rows))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
