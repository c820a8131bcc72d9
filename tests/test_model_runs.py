import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_two_model_runs_in_one_checkout_both_finish():
    # both build the Verilator model at the same time, each in a folder of its own
    command = [sys.executable, "-m", "lestap.model", "wave", "tests/cases/model_nominal.txt", "--code", "16",
               "--bits", "40"]
    folders = set((ROOT / "build/model").glob("run_*"))
    runs = [subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
            for _ in range(2)]
    outputs = [process.communicate(timeout=900)[0] for process in runs]
    for process, output in zip(runs, outputs):
        assert process.returncode == 0, output[-2000:]
        assert "eye_height_mv = " in output
    assert set((ROOT / "build/model").glob("run_*")) == folders
