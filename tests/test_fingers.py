"""Fingered devices must carry the current of the same width drawn as one finger.

Some nf > 1 sizes fall where the kit's binned models give a tenth of the current (w=6, nf=2 at
l=0.15), so every fingered size in the circuits is simulated beside its single-finger twin.
"""

import glob
import os
import re
import subprocess

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
MODELS = "/opt/pdk/sky130A/libs.tech/combined/continuous"
HEADER = [".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"] + [
    f".include {MODELS}/{name}.spice" for name in (
        "parameters_fet_tt", "parameters_res_nom", "parameters_cap_nom", "models_global", "models_fet")] + [
    ".include /opt/pdk/sky130A/libs.tech/combined/corners/tt.spice"]
DEVICE = re.compile(r"^x\S*(?:\s+\S+){4}\s+(sky130_fd_pr__[np]fet_01v8\w*)\s+(.*)$", re.I)


def fingered_sizes():
    sizes = set()
    for path in glob.glob(os.path.join(ROOT, "circuits", "*.spice")):
        for line in open(path):
            match = DEVICE.match(line.strip())
            if not match:
                continue
            values = dict(re.findall(r"(\w+)=(\S+)", match[2]))
            if int(values.get("nf", "1")) > 1 and "{" not in values["w"]:
                sizes.add((match[1].lower(), float(values["w"]), float(values["l"]), int(values["nf"])))
    return sorted(sizes)


def drain_current(model, width, length, fingers):
    pmos = model.startswith("sky130_fd_pr__pfet")
    gate = "0.75" if "lvt" in model and not pmos else "0.9"
    lines = ["fingers", *HEADER, "vd d 0 0.9", f"vg g 0 {gate}", "vs s 0 1.8", f"vgp gp 0 {1.8 - float(gate)}"]
    if pmos:
        lines.append(f"x1 d gp s s {model} w={width} l={length} nf={fingers}")
    else:
        lines.append(f"x1 d g 0 0 {model} w={width} l={length} nf={fingers}")
    lines += [".control", "op", f"print abs(@m.x1.m{model}[id])", ".endc", ".end"]
    result = subprocess.run(["ngspice", "-b"], input="\n".join(lines), capture_output=True, text=True, timeout=60)
    found = re.search(r"\[id\]\) = (\S+)", result.stdout)
    if not found:
        raise RuntimeError(f"no current for {model} w={width} nf={fingers}:\n{result.stdout[-800:]}")
    return float(found[1])


@pytest.mark.parametrize("model,width,length,fingers", fingered_sizes())
def test_fingered_device_matches_single_finger(model, width, length, fingers):
    single = fingers * drain_current(model, width / fingers, length, 1)
    assert abs(drain_current(model, width, length, fingers) / single - 1) < 0.1
