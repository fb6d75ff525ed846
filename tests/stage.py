"""One CI stage of `make test`: the tests of one stage marker, run only if they collect.

    python tests/stage.py LABEL MARKER -- PYTEST_ARGS...

Collection first (``pytest --collect-only -q -m MARKER``): exit 0 runs the stage with PYTEST_ARGS;
exit 5 (nothing collected) passes only while every cell item of the stage waits on a row of
unmet.yaml (``python -m eras.unmet --stage-may-be-empty MARKER``); any other exit (a conftest that
does not import, a test file with a syntax error) fails the stage with the collector's words.  The
stage's wall time is printed last."""
from __future__ import annotations

import subprocess
import sys
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent


def run(label: str, marker: str, pytest_args: list[str], tests: Path = HERE, python: str = sys.executable) -> int:
    t0 = time.time()
    col = subprocess.run([python, "-m", "pytest", "-q", "--collect-only", "-m", marker, str(tests)],
                         capture_output=True, text=True)
    if col.returncode == 0:
        rc = subprocess.run([python, "-m", "pytest", *pytest_args, "-m", marker, str(tests)]).returncode
    elif col.returncode == 5:
        print(f"{label}: no tests")
        rc = subprocess.run([python, "-m", "eras.unmet", "--stage-may-be-empty", marker]).returncode
    else:
        print("\n".join((col.stdout + col.stderr).splitlines()[-30:]))
        print(f"{label}: test collection failed (pytest exit {col.returncode})")
        rc = 1
    print(f"{label}: {time.time() - t0:.0f} s")
    return rc


def main(argv: list[str]) -> int:
    if len(argv) < 2 or (len(argv) > 2 and argv[2] != "--"):
        print(__doc__)
        return 2
    return run(argv[0], argv[1], argv[3:])


if __name__ == "__main__":
    raise SystemExit(main(sys.argv[1:]))
