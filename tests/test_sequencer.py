import os
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
ORDER_PATCH = ROOT / "tests" / "faults" / "sequencer_order.patch"


def run_bench(run_folder, rtl=None):
    environment = {name: value for name, value in os.environ.items() if name not in ("SIGNOFF_DIR", "SEQUENCER_RTL")}
    if run_folder is not None:
        environment["SIGNOFF_DIR"] = str(run_folder)
    if rtl is not None:
        environment["SEQUENCER_RTL"] = str(rtl)
    return subprocess.run(["bash", "benches/sequencer.sh"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=120)


def figures(stdout):
    return {name: int(value) for name, value in (line.split(" = ") for line in stdout.splitlines())}


def test_clean_rtl_passes(tmp_path):
    done = run_bench(tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout) == {"failures": 0, "unknown_outputs": 0}


def test_swapped_order_is_caught(tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "rtl", copy / "rtl")
    subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(ORDER_PATCH)], cwd=copy,
                   check=True, capture_output=True)
    run_folder = tmp_path / "run"
    run_folder.mkdir()
    done = run_bench(run_folder, copy / "rtl" / "wake_sequencer.sv")
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["failures"] > 0


def test_missing_rtl_fails(tmp_path):
    done = run_bench(tmp_path, tmp_path / "wake_sequencer.sv")
    assert done.returncode != 0
    assert "failures" not in done.stdout


def test_unset_run_folder_fails():
    done = run_bench(None)
    assert done.returncode != 0
    assert "SIGNOFF_DIR" in done.stderr
