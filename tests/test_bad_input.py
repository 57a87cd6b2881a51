"""Bad input gets one clear error line and leaves nothing half-written."""
import subprocess
import sys
from pathlib import Path

import pytest

from sel_weave.cells import DescriptionError, describe
from sel_weave.compact.compactor import CompactionError, Compactor
from sel_weave.sticks import StickError

sys.path.insert(0, str(Path(__file__).parent / "cases"))
import bad_sticks  # noqa: E402


@pytest.mark.parametrize("name, words", [
    ("sw_mux2_zz_1", "unknown style"),
    ("sw_mux7_cm_1", "unknown function"),
    ("sw_mux2_cm_3", "drives are 1, 2 and 4"),
    ("sw_einvn_bst_1", "not described"),
    ("mux2", "not a cell name"),
])
def test_bad_names(name, words):
    with pytest.raises(DescriptionError, match=words):
        describe(name)


def test_cli_one_line_error_and_nothing_written(tmp_path):
    env = {"SEL_WEAVE_BUILD": str(tmp_path), "PATH": "/usr/bin:/bin"}
    import os
    env = {**os.environ, **env}
    p = subprocess.run([sys.executable, "-m", "sel_weave", "build", "sw_mux2_cm_3"],
                       capture_output=True, text=True, env=env)
    assert p.returncode == 2
    assert p.stderr.count("\n") == 1 and "drives are 1, 2 and 4" in p.stderr
    assert list(tmp_path.iterdir()) == []


def test_undefined_net():
    spec = bad_sticks.undefined_net()
    with pytest.raises(StickError, match="GHOST"):
        spec.sticks.validate()


def test_adjacent_diffusions_without_break():
    spec = bad_sticks.deleted_break_neighbours()
    with pytest.raises(StickError, match="no gate or break"):
        spec.sticks.validate()


def test_compactor_refuses_short(tmp_path):
    spec = bad_sticks.crossing_wire()
    spec.sticks.validate()          # topologically legal, geometrically a short
    with pytest.raises(CompactionError, match="'TE' and '(Z|A)'|'(Z|A)' and 'TE'"):
        Compactor(spec).build()


def test_sticks_imply_the_circuit():
    from sel_weave.cells import RELEASE
    for name in RELEASE:
        spec = describe(name)
        assert spec.sticks.implied_devices() == spec.circuit.device_signature(), name


def test_widths_that_do_not_fit_the_row():
    from sel_weave.compact.frame import check_fit
    with pytest.raises(DescriptionError, match="does not fit the row"):
        check_fit("sw_wide", 0.9, 1.2)
    check_fit("sw_ok", 0.58, 0.96)


@pytest.mark.parametrize("kit", ["PDK", "PDK_ROOT"])
@pytest.mark.parametrize("command", [["build", "sw_mux2_cm_1"], ["views", "--out", "{out}"],
                                     ["datasheets", "sw_mux2_cm_1", "--out", "{out}"],
                                     ["damage", "--fault", "lef-pin-off", "sw_mux2_cm_1", "--out", "{out}"]])
def test_wrong_kit_one_line_and_nothing_written(tmp_path, kit, command):
    """A kit that is not ours (PDK=nokit), or a PDK_ROOT without ihp-sg13g2: one clear line,
    exit 2, and no file written anywhere the command would write."""
    import os
    out = tmp_path / "out"
    build = tmp_path / "build"
    empty_root = tmp_path / "pdk_root"
    empty_root.mkdir()
    env = {**os.environ, "SEL_WEAVE_BUILD": str(build), "PDK": "ihp-sg13g2"}
    if kit == "PDK":
        env["PDK"] = "nokit"
    else:
        env["PDK_ROOT"] = str(empty_root)
    argv = [a.format(out=out) for a in command]
    p = subprocess.run([sys.executable, "-m", "sel_weave", *argv], capture_output=True, text=True,
                       env=env, cwd=tmp_path)
    assert p.returncode == 2, p.stdout + p.stderr
    assert p.stdout == "" and p.stderr.count("\n") == 1, p.stderr
    if kit == "PDK":
        assert "PDK=nokit" in p.stderr and "ihp-sg13g2" in p.stderr, p.stderr
    else:
        assert f"{empty_root}/ihp-sg13g2" in p.stderr and "PDK_ROOT" in p.stderr, p.stderr
    left = sorted(str(q.relative_to(tmp_path)) for q in tmp_path.rglob("*"))
    assert left == ["pdk_root"], left
