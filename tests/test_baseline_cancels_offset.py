import shutil
import subprocess
from pathlib import Path

import pytest

from lestap import logic

ROOT = Path(__file__).resolve().parents[1]
FIXED_BASELINE = ROOT / "tests" / "cases" / "tap_choice_fixed_baseline.patch"
CASES = ("prbs_0ppm", "offset_error_+3sigma", "offset_error_-3sigma")


def judged(binary):
    cases = [case for case in logic.cases() if case.name in CASES]
    for case in cases:
        assert logic.run_case(binary, case), case.reasons
    logic.check_references(cases)
    return {case.name: case.reasons for case in cases}


@pytest.fixture(scope="module")
def fixed_baseline_rtl(tmp_path_factory):
    folder = tmp_path_factory.mktemp("fixed_baseline")
    shutil.copytree(ROOT / "rtl", folder / "rtl")
    result = subprocess.run(["git", "apply", str(FIXED_BASELINE)], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "FIXED_BASELINE" in (folder / "rtl" / "tap_choice.sv").read_text()
    return folder / "rtl"


def test_the_measured_baseline_takes_out_the_error_latchs_offset(tmp_path):
    reasons = judged(logic.build(folder=tmp_path / "model"))
    assert reasons == {name: [] for name in CASES}


def test_without_the_measured_baseline_the_offset_moves_the_taps(fixed_baseline_rtl, tmp_path):
    reasons = judged(logic.build(rtl=fixed_baseline_rtl, folder=tmp_path / "model"))
    # at zero offset the fixed baseline is the measured one, so only the offset cases fail
    assert reasons["prbs_0ppm"] == []
    for name in CASES[1:]:
        assert any(reason.startswith("PULSE_H at k = 2 reads") for reason in reasons[name]), reasons[name]
