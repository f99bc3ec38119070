import os
import shutil
import subprocess
from pathlib import Path

import pytest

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


def test_ready_one_stage_later_is_caught(tmp_path):
    rtl = tmp_path / "wake_sequencer.sv"
    text = (ROOT / "rtl" / "wake_sequencer.sv").read_text()
    text = text.replace("Stages = 14;", "Stages = 15;").replace("stage[13];", "stage[14];")
    assert "stage[14];" in text
    rtl.write_text(text)
    run_folder = tmp_path / "run"
    run_folder.mkdir()
    done = run_bench(run_folder, rtl)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["failures"] > 0
    assert "over 150.0 ns" in (run_folder / "wake_sequencer_tb.log").read_text()


LOGIC_BENCH = """`timescale 1ns / 1ps
module logic_tb;
  logic pd = 1'b1, ctl_clk = 1'b0;
  wire [3:0] outputs;
  realtime released, ready;
  wake_sequencer_logic #(.LoseRunt(LOSE_RUNT)) dut (.inputs({pd, ctl_clk}), .outputs(outputs));
  always #5 ctl_clk = ~ctl_clk;
  always @(posedge outputs[0]) ready = $realtime;
  initial begin
    repeat (2) @(posedge ctl_clk);
    #0.1 pd = 1'b0;
    released = $realtime;
    #200 $display("ready_ns = %0.2f", ready - released);
    $finish;
  end
endmodule
"""


def logic_ready_ns(folder, lose_runt):
    environment = dict(os.environ, SEQUENCER_LOGIC_FLAGS=f"-Pwake_sequencer_logic.LoseRunt={int(lose_runt)}")
    subprocess.run(["bash", str(ROOT / "benches" / "sequencer_logic.sh"), "model"], cwd=folder, env=environment,
                   check=True, capture_output=True, timeout=60)
    cells = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    (folder / "logic_tb.sv").write_text(LOGIC_BENCH.replace("LOSE_RUNT", f"1'b{int(lose_runt)}"))
    subprocess.run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-s", "logic_tb",
                    "-o", "logic_tb.vvp", "logic_tb.sv", str(ROOT / "rtl" / "wake_sequencer_logic.sv"),
                    str(cells / "primitives.v"), str(cells / "sky130_fd_sc_hd.v"),
                    str(ROOT / "rtl" / "wake_sequencer.sv")], cwd=folder, check=True, capture_output=True)
    done = subprocess.run(["vvp", "-n", "logic_tb.vvp"], cwd=folder, check=True, capture_output=True, text=True)
    assert (folder / "wake_sequencer_logic.vvp").is_file()
    return float(done.stdout.split("ready_ns = ")[1].split()[0])


def test_logic_model_loses_the_runt_edge(tmp_path):
    # released 0.1 ns into the high phase, so the next edge is 9.9 ns later and ready rises
    # 13 edges after it, or 13 after the runt edge when that one counts
    assert logic_ready_ns(tmp_path, True) == pytest.approx(139.9, abs=0.01)


def test_logic_model_can_count_the_runt_edge(tmp_path):
    assert logic_ready_ns(tmp_path, False) == pytest.approx(129.9, abs=0.01)


def test_logic_script_needs_a_step(tmp_path):
    done = subprocess.run(["bash", str(ROOT / "benches" / "sequencer_logic.sh")], cwd=tmp_path,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert not list(tmp_path.iterdir())
