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


if __name__ == "__main__":
    print(report(load()))
