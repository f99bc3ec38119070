import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
ORDER_PATCH = ROOT / "tests" / "faults" / "sequencer_order.patch"


def run_bench(run_folder, rtl=None, script="benches/sequencer.sh", arguments=()):
    environment = {name: value for name, value in os.environ.items() if name not in ("SIGNOFF_DIR", "SEQUENCER_RTL")}
    if run_folder is not None:
        environment["SIGNOFF_DIR"] = str(run_folder)
    if rtl is not None:
        environment["SEQUENCER_RTL"] = str(rtl)
    return subprocess.run(["bash", script, *arguments], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=120)


def run_dual(run_folder, rtl=None):
    return run_bench(run_folder, rtl, "benches/sequencer_dual.sh")


def changed_rtl(folder, old, new):
    text = (ROOT / "rtl" / "wake_sequencer.sv").read_text()
    assert old in text
    rtl = folder / "wake_sequencer.sv"
    rtl.write_text(text.replace(old, new))
    run_folder = folder / "run"
    run_folder.mkdir()
    return rtl, run_folder


def figures(stdout):
    return {name: int(value) for name, value in (line.split(" = ") for line in stdout.splitlines())}


def test_clean_rtl_passes(tmp_path):
    done = run_bench(tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout) == {"failures": 0, "unknown_outputs": 0}


@pytest.mark.parametrize("bench", [run_bench, run_dual])
def test_swapped_order_is_caught(tmp_path, bench):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "rtl", copy / "rtl")
    subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(ORDER_PATCH)], cwd=copy,
                   check=True, capture_output=True)
    run_folder = tmp_path / "run"
    run_folder.mkdir()
    done = bench(run_folder, copy / "rtl" / "wake_sequencer.sv")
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


def test_unknown_build_fails(tmp_path):
    done = run_bench(tmp_path, arguments=["triple"])
    assert done.returncode != 0
    assert "usage" in done.stderr
    assert "failures" not in done.stdout


def test_dual_rtl_passes(tmp_path):
    done = run_dual(tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout) == {"failures": 0, "unknown_outputs": 0}
    assert (tmp_path / "wake_sequencer_dual_tb.log").is_file()


def test_dual_missing_rtl_fails(tmp_path):
    done = run_dual(tmp_path, tmp_path / "wake_sequencer.sv")
    assert done.returncode != 0
    assert "failures" not in done.stdout


@pytest.mark.parametrize("old, new", [
    # a shared enable that follows one lane only, which a single lane can't show
    ("assign en_filter = |filter_stage;", "assign en_filter = filter_stage[0];"),
    ("assign en_bias   = |bias_stage;", "assign en_bias   = bias_stage[1];"),
    # shared enables that need both lanes on
    ("assign en_bias   = |bias_stage;", "assign en_bias   = &bias_stage;"),
    # the filters woken with the bias instead of the amplifiers
    ("assign filter_stage[lane] = stage[5];", "assign filter_stage[lane] = stage[3];"),
])
def test_dual_shared_enable_faults_are_caught(tmp_path, old, new):
    rtl, run_folder = changed_rtl(tmp_path, old, new)
    done = run_dual(run_folder, rtl)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["failures"] > 0


def test_one_lane_misses_the_shared_enable_fault(tmp_path):
    rtl, run_folder = changed_rtl(tmp_path, "assign en_filter = |filter_stage;", "assign en_filter = filter_stage[0];")
    done = run_bench(run_folder, rtl)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout) == {"failures": 0, "unknown_outputs": 0}


def test_dual_lanes_sharing_a_clock_gate_are_caught(tmp_path):
    rtl, run_folder = changed_rtl(tmp_path, ".A_N(pd[lane]),", ".A_N(pd[0]),")
    done = run_dual(run_folder, rtl)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["failures"] > 0


def test_dual_lanes_sharing_a_reset_are_caught(tmp_path):
    rtl, run_folder = changed_rtl(tmp_path, "always_ff @(posedge gated_clk or posedge pd[lane]) begin\n      if (pd[lane])",
                                  "always_ff @(posedge gated_clk or posedge pd[0]) begin\n      if (pd[0])")
    done = run_dual(run_folder, rtl)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["failures"] > 0
    assert found["unknown_outputs"] > 0


@pytest.mark.parametrize("bench, log", [(run_bench, "wake_sequencer_tb.log"), (run_dual, "wake_sequencer_dual_tb.log")])
def test_ready_one_stage_later_is_caught(tmp_path, bench, log):
    rtl = tmp_path / "wake_sequencer.sv"
    text = (ROOT / "rtl" / "wake_sequencer.sv").read_text()
    text = text.replace("Stages = 14;", "Stages = 15;").replace("stage[13];", "stage[14];")
    assert "stage[14];" in text
    rtl.write_text(text)
    run_folder = tmp_path / "run"
    run_folder.mkdir()
    done = bench(run_folder, rtl)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["failures"] > 0
    assert "over 150.0 ns" in (run_folder / log).read_text()


@pytest.mark.parametrize("build, ports, lanes", [
    ("wake_sequencer", "pd ctl_clk en_bias en_front en_back ready", 1),
    ("wake_sequencer_dual",
     "pd_a pd_b ctl_clk en_bias en_filter en_front_a en_back_a ready_a en_front_b en_back_b ready_b", 2),
])
def test_built_netlist(build, ports, lanes):
    lines = (ROOT / "build" / "rtl" / f"{build}.spice").read_text().splitlines()
    assert lines[1] == f".subckt {build} {ports} vdd vss"
    assert lines[-1] == f".ends {build}"
    cells = [line.split()[-1] for line in lines[2:-1]]
    assert cells.count("sky130_fd_sc_hd__and2b_1") == lanes
    assert cells.count("sky130_fd_sc_hd__dfrtp_1") == 14 * lanes
    assert cells.count("sky130_fd_sc_hd__or2_1") == (2 if lanes > 1 else 0)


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


DUAL_LOGIC_BENCH = """`timescale 1ns / 1ps
module logic_tb;
  logic pd_a = 1'b1, pd_b = 1'b1, ctl_clk = 1'b0;
  wire [7:0] outputs;
  realtime released_a, released_b, bias, filter, ready_a, ready_b;
  wake_sequencer_dual_logic #(.LoseRunt(LOSE_RUNT)) dut (.inputs({pd_a, pd_b, ctl_clk}), .outputs(outputs));
  always #5 ctl_clk = ~ctl_clk;
  always @(posedge outputs[7]) bias = $realtime;
  always @(posedge outputs[6]) filter = $realtime;
  always @(posedge outputs[3]) ready_a = $realtime;
  always @(posedge outputs[0]) ready_b = $realtime;
  initial begin
    repeat (2) @(posedge ctl_clk);
    #0.1 pd_a = 1'b0;
    released_a = $realtime;
    repeat (3) @(posedge ctl_clk);
    #5.6 pd_b = 1'b0;
    released_b = $realtime;
    #200;
    $display("bias_ns = %0.2f", bias - released_a);
    $display("filter_ns = %0.2f", filter - released_a);
    $display("ready_a_ns = %0.2f", ready_a - released_a);
    $display("ready_b_ns = %0.2f", ready_b - released_b);
    $finish;
  end
endmodule
"""


def dual_logic_times(folder, lose_runt):
    environment = dict(os.environ, SEQUENCER_LOGIC_FLAGS=f"-Pwake_sequencer_dual_logic.LoseRunt={int(lose_runt)}")
    subprocess.run(["bash", str(ROOT / "benches" / "sequencer_logic.sh"), "model", "dual"], cwd=folder,
                   env=environment, check=True, capture_output=True, timeout=60)
    assert (folder / "wake_sequencer_dual_logic.vvp").is_file()
    cells = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    (folder / "logic_tb.sv").write_text(DUAL_LOGIC_BENCH.replace("LOSE_RUNT", f"1'b{int(lose_runt)}"))
    subprocess.run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-s", "logic_tb",
                    "-o", "logic_tb.vvp", "logic_tb.sv", str(ROOT / "rtl" / "wake_sequencer_logic.sv"),
                    str(cells / "primitives.v"), str(cells / "sky130_fd_sc_hd.v"),
                    str(ROOT / "rtl" / "wake_sequencer.sv")], cwd=folder, check=True, capture_output=True)
    done = subprocess.run(["vvp", "-n", "logic_tb.vvp"], cwd=folder, check=True, capture_output=True, text=True)
    found = {}
    for line in done.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            found[name] = float(value)
    return found


def test_dual_logic_model_loses_the_runt_edge_of_each_lane(tmp_path):
    # lane a is released 0.1 ns into the high phase and loses its runt edge, so its first
    # edge comes 9.9 ns later; lane b is released in the low phase, 4.4 ns before an edge
    assert dual_logic_times(tmp_path, True) == pytest.approx(
        {"bias_ns": 39.9, "filter_ns": 59.9, "ready_a_ns": 139.9, "ready_b_ns": 134.4}, abs=0.01)


def test_dual_logic_model_can_count_the_runt_edge(tmp_path):
    assert dual_logic_times(tmp_path, False) == pytest.approx(
        {"bias_ns": 29.9, "filter_ns": 49.9, "ready_a_ns": 129.9, "ready_b_ns": 134.4}, abs=0.01)


def test_dual_bridge_builds_beside_the_single_one(tmp_path):
    for build, library in (("single", "sequencer_bridge.so"), ("dual", "sequencer_dual_bridge.so")):
        subprocess.run(["bash", str(ROOT / "benches" / "sequencer_logic.sh"), "bridge", build], cwd=tmp_path,
                       check=True, capture_output=True, timeout=60)
        assert (tmp_path / library).is_file()


def test_logic_script_rejects_an_unknown_build(tmp_path):
    done = subprocess.run(["bash", str(ROOT / "benches" / "sequencer_logic.sh"), "model", "triple"], cwd=tmp_path,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "usage" in done.stderr
    assert not list(tmp_path.iterdir())


def test_logic_script_needs_a_step(tmp_path):
    done = subprocess.run(["bash", str(ROOT / "benches" / "sequencer_logic.sh")], cwd=tmp_path,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert not list(tmp_path.iterdir())
