"""The follower_step bench reads a precharge level below VDD/3 as an error of that size.

A copy of the precharge source with its divider tap some 50 mV low (tests/cases/divider_tap_low.patch)
is run through the bench at tt. A level error printed with its sign would read about -50 mV and
pass the one-sided row; the bench must print its magnitude, beyond the row's limit.
"""

import pathlib
import shutil
import subprocess
import tomllib

from deck import ROOT, run_deck

CASE = ROOT / "tests" / "cases" / "divider_tap_low.patch"


def level_limit_mv():
    limits = tomllib.loads((ROOT / "signoff" / "meabit.limits.toml").read_text())
    return next(row["max"] for row in limits["spec"] if row["name"] == "follower_level")


def test_low_level_reads_as_large_magnitude(tmp_path):
    tree = tmp_path / "tree"
    shutil.copytree(ROOT / "spice", tree / "spice")
    (tree / "benches").mkdir()
    shutil.copy(ROOT / "benches" / "follower_step.sp", tree / "benches")
    subprocess.run(["patch", "-s", "-p1", "-i", str(CASE)], cwd=tree, check=True)
    run = tmp_path / "run"
    run.mkdir()
    figures = run_deck("follower_step.sp", run, root=tree)
    print(f"level error {figures['level_error_mv']:.1f} mV with the tap low")
    assert figures["level_error_mv"] > level_limit_mv()
    assert 35 <= figures["level_error_mv"] <= 65
