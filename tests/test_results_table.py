import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import results_table  # noqa: E402

ROWS = {
    "swing": {"name": "swing", "min": 300, "unit": "mVppd"},
    "active_power": {"name": "active_power", "max": 30, "unit": "mW"},
    "band": {"name": "band", "min": -3.0, "max": 3.0, "unit": "deg", "stretch": True},
    "model_row": {"name": "model_row", "max": 4.0, "unit": "deg"},
}
NOTES = ["bias_gate: simulated from the SPICE netlist, with no layout extracted",
         "stretch row band, met on the schematic: -1.3 deg (at least -3, at most 3) at ff_cold freq=1400000000.0; 12 values"]


def report(items):
    return {"verdict": "OPEN", "checks": {"spec": {"items": items, "notes": NOTES}}}


ITEMS = [
    {"name": "swing", "status": "fail", "text": "280.5 mVppd (at least 300) at ss_cold freq=1400000000.0 temp=100; 2 values"},
    {"name": "active_power", "status": "pass", "text": "27.22 mW (at most 30) at tt freq=1400000000.0"},
    {"name": "model_row", "status": "fail", "text": "there is no [[bench]] named model yet"},
]


def test_rows_carry_value_place_and_status():
    lines = results_table.table(report(ITEMS), ROWS, {"phase_rotator:spec:model_row": "not built"}).splitlines()
    swing = next(line for line in lines if line.startswith("| swing"))
    power = next(line for line in lines if line.startswith("| active_power"))
    assert "280.5 mVppd" in swing and "ss_cold 1.4 GHz 100 C" in swing and "| missed |" in swing
    assert "27.22 mW" in power and "| met |" in power and "schematic" in power
    assert "not built, pending" in next(line for line in lines if line.startswith("| model_row"))
    assert "met (stretch)" in next(line for line in lines if line.startswith("| band"))


def test_row_missing_from_report_fails():
    with pytest.raises(results_table.TableError):
        results_table.table(report(ITEMS[1:]), ROWS, {})


def test_report_without_spec_fails():
    with pytest.raises(results_table.TableError):
        results_table.table({"checks": {}}, ROWS, {})


def test_drawn_cells_mark_transistor_rows_as_partly_extracted():
    lines = results_table.table(report(ITEMS), ROWS, {}, drawn=["polyphase_filter"]).splitlines()
    power = next(line for line in lines if line.startswith("| active_power"))
    assert power.endswith("| extracted front end, schematic rest |")
    assert results_table.origin_of("code_phase_model", NOTES, ["polyphase_filter"]) == "model"
    assert results_table.origin_of("jitter_estimate", NOTES, ["polyphase_filter"], "model.jitter_fs") == "model"
    assert results_table.origin_of("wake_up", NOTES, ["polyphase_filter"], "rotate.wake_ns") == \
        "extracted front end, schematic rest, sequencer RTL in Icarus"
    assert results_table.origin_of("swing", [], ["polyphase_filter"]) == "extracted"
    assert results_table.origin_of("sequencer_hold", NOTES, [], "sequencer_flow.hold_slack_ns") == "routed sequencer"
    assert results_table.origin_of("sequencer_checks", NOTES, [], "sequencer.failures") == "RTL in Icarus"
    assert results_table.origin_of("model_agreement", NOTES, ["polyphase_filter"],
                                   "agreement.phase_difference_deg").startswith("model against")


def test_rst_keeps_every_cell():
    markdown = "preface\n\n| Row | Limit |\n|---|---|\n| swing | min 300 |\n| model | |"
    assert results_table.rst(markdown).splitlines()[3:] == [
        "   * - Row", "     - Limit", "   * - swing", "     - min 300", "   * - model", "     -"]


def test_another_configuration_names_itself_and_its_rows(tmp_path):
    config = tmp_path / "dual.toml"
    config.write_text('[[spec]]\nname = "dual_power"\nfigure = "power.dual_mw"\nmax = 50\nunit = "mW"\n')
    rows = results_table.config_rows(str(config))
    assert list(rows) == ["dual_power"]
    items = [{"name": "dual_power", "status": "pass", "text": "48.9 mW (at most 50) at tt freq=1400000000.0"}]
    lines = results_table.table(report(items), rows, {"dual:spec:dual_power": "open"}, name="dual").splitlines()
    assert "`signoff run signoff/dual.toml`" in lines[1]
    assert "| met, pending |" in next(line for line in lines if line.startswith("| dual_power"))
