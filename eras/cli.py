"""The ``eras`` command: build, sign off and write the views of ERAS cells and macros.

Each verb lives in its own module, which exposes ``add_arguments(parser)`` and ``run(args)``.
"""
from __future__ import annotations

import argparse
import importlib
import sys

VERBS = {
    "build": ("eras.build", "write GDS for cells or macros"),
    "drc": ("eras.signoff.cli_drc", "run the kit's DRC (run_drc.py --no_density) on cells, arrays or macros"),
    "lvs": ("eras.signoff.cli_lvs", "run the kit's LVS (run_lvs.py, deep) on cells, arrays or macros"),
    "pex": ("eras.signoff.cli_pex", "extract a netlist with parasitic capacitance (Magic)"),
    "char": ("eras.char.cli", "characterise cells with ngspice and write Liberty"),
    "views": ("eras.views.cli", "write LEF and Verilog views"),
    "block": ("eras.block", "build the OpenROAD block around the macro and sign off its merged GDS"),
}


def main(argv: list[str] | None = None) -> int:
    p = argparse.ArgumentParser(prog="eras", description=__doc__.splitlines()[0])
    sub = p.add_subparsers(dest="verb", required=True)
    mods = {}
    for verb, (mod, help_) in VERBS.items():
        try:
            m = importlib.import_module(mod)
        except ModuleNotFoundError as e:
            if e.name is None or not mod.startswith(e.name):
                raise  # a real import error inside a verb's module
            continue  # verb not built yet
        sp = sub.add_parser(verb, help=help_, description=help_)
        m.add_arguments(sp)
        mods[verb] = m
    args = p.parse_args(argv)
    try:
        return int(mods[args.verb].run(args) or 0)
    except Exception as e:  # a clear one-line message, not a traceback, for expected failures
        from .kit import KitError
        if isinstance(e, (KitError, KeyError, FileNotFoundError, RuntimeError, ValueError)):
            print(f"eras {args.verb}: {e}", file=sys.stderr)
            return 2
        raise


if __name__ == "__main__":
    sys.exit(main())
