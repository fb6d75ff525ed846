"""Rules and kit: values come from the kit's own table by rule name; bad input gets a clear error."""
import json
import os
import subprocess
import sys

import pytest

from eras import kit

CASES = os.path.join(os.path.dirname(__file__), "cases")


def test_values_read_from_kit_table():
    table = json.loads((kit.get_kit().root / kit.RULE_TABLE).read_text())["drc_rules"]
    for rule, key in [("M1.b", "M1_b"), ("Cnt.f", "Cnt_f"), ("NW.e", "NW_e"), ("M2.b", "Mn_b"), ("V2.a", "Vn_a")]:
        assert kit.drc(rule) == table[key]


def test_unknown_rule_is_an_error():
    with pytest.raises(KeyError, match="M1.zz"):
        kit.drc("M1.zz")


def test_unknown_kit_is_nokit():
    """A kit ERAS does not know, by a made-up name (no other real kit is named in this project)."""
    with pytest.raises(kit.KitError, match=r"nokit: unknown kit 'nokit'"):
        kit.get_kit("nokit")


def test_missing_kit_names_the_path(tmp_path):
    with pytest.raises(kit.KitError, match=rf"nokit.*{tmp_path}"):
        kit.get_kit(root=tmp_path)


@pytest.mark.parametrize("case", ["rules_not_json.json", "rules_no_table.json", "rules_text_value.json"])
def test_malformed_rule_table(case):
    path = os.path.join(CASES, case)
    with pytest.raises(kit.KitError, match=rf"malformed rule table {path}"):
        r = kit.Rules.load(path)
        r["M1.b"]


def test_cli_nokit_message(tmp_path):
    env = dict(os.environ, PDK_ROOT=str(tmp_path))
    p = subprocess.run([sys.executable, "-m", "eras.cli", "build", "eras_inv_1", "--out", str(tmp_path)],
                       capture_output=True, text=True, env=env)
    assert p.returncode == 2 and "nokit" in p.stderr and str(tmp_path) in p.stderr


def test_cli_unknown_cell(tmp_path):
    p = subprocess.run([sys.executable, "-m", "eras.cli", "build", "eras_nand9", "--out", str(tmp_path)],
                       capture_output=True, text=True)
    assert p.returncode == 2 and "eras_nand9" in p.stderr
