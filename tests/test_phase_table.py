import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model import equations, table  # noqa: E402
from model.errors import ModelError  # noqa: E402
from model.rotator import Rotator  # noqa: E402
from test_model import ideal_parameters  # noqa: E402

LSB = 360.0 / 64


def angle(code):
    return equations.code_angle_deg(equations.code_weights(code))


def ramp(errors):
    return LSB * np.arange(64) + np.asarray(errors, dtype=float)


def test_ideal_phases_are_linear():
    figures = table.linearity(ramp(np.zeros(64)))
    assert figures == {"dnl_lsb": pytest.approx(0.0, abs=1e-9), "inl_lsb": pytest.approx(0.0, abs=1e-9),
                       "monotonic": True}


def test_constant_delay_is_no_error():
    figures = table.linearity(ramp(np.full(64, 17.0)))
    assert abs(figures["dnl_lsb"]) < 1e-9 and abs(figures["inl_lsb"]) < 1e-9


def test_largest_step_early_or_late_keeps_its_sign():
    # 2 deg step up at entry 21 and 1 deg back at 40 and at the wrap, then the reverse
    early = np.where(np.arange(64) < 21, 0.0, np.where(np.arange(64) < 40, 2.0, 1.0))
    figures = table.linearity(ramp(early))
    assert figures["dnl_lsb"] == pytest.approx(2.0 / LSB)
    offset = (2.0 * 19 + 1.0 * 24) / 64
    assert figures["inl_lsb"] == pytest.approx((2.0 - offset) / LSB, rel=1e-4)
    late = np.where(np.arange(64) < 21, 0.0, np.where(np.arange(64) < 40, 1.0, -1.0))
    figures = table.linearity(ramp(late))
    assert figures["dnl_lsb"] == pytest.approx(-2.0 / LSB)
    assert figures["monotonic"]


def test_step_past_one_lsb_back_is_not_monotonic():
    errors = np.zeros(64)
    errors[30] = -7.0
    figures = table.linearity(ramp(errors))
    assert not figures["monotonic"]
    assert abs(figures["dnl_lsb"]) == pytest.approx(7.0 / LSB)


def test_ring_table_puts_the_axes_on_full_scale_codes():
    codes = table.phase_table()
    assert len(codes) == 64
    assert [equations.code_weights(codes[entry]) for entry in (0, 16, 32, 48)] == [(15, 0), (0, 15), (-15, 0), (0, -15)]
    for entry, code in enumerate(codes):
        assert 13.0 <= table.radius(code) <= 15.3
        assert abs(equations.wrap_deg(angle(code) - entry * LSB)) < LSB / 2


def test_ideal_rotator_table_has_only_its_quantization():
    codes = table.phase_table()
    quantization = table.linearity([angle(code) for code in codes])
    assert 0.1 < abs(quantization["dnl_lsb"]) < 0.5
    rows = Rotator(ideal_parameters()).errors(codes, 6)
    errors = {code: (row["rising_deg"], row["falling_deg"]) for code, row in rows.items()}
    assert max(abs(value) for pair in errors.values() for value in pair) < 0.05
    figures = table.edge_linearity(errors, codes)
    assert figures["dnl_lsb"] == pytest.approx(quantization["dnl_lsb"], abs=0.01)
    assert figures["inl_lsb"] == pytest.approx(quantization["inl_lsb"], abs=0.01)
    assert figures["monotonic"]


@pytest.mark.parametrize("slipped, taken", [(10, 11), (11, 10)])
def test_slipped_code_in_either_order(slipped, taken):
    codes = table.phase_table()
    errors = {code: (0.0, 0.0) for code in codes}
    clean = table.edge_linearity(errors, codes)
    codes = list(codes)
    codes[slipped] = codes[taken]
    figures = table.edge_linearity(errors, codes)
    assert not figures["monotonic"]
    assert abs(figures["dnl_lsb"]) > 0.9 > abs(clean["dnl_lsb"])


def test_one_edge_alone_decides():
    codes = table.phase_table()
    errors = {code: (0.0, 0.0) for code in codes}
    errors[codes[5]] = (0.0, -4.0)
    figures = table.edge_linearity(errors, codes)
    assert figures["dnl_lsb"] < -0.6
    errors[codes[5]] = (-4.0, 0.0)
    assert table.edge_linearity(errors, codes)["dnl_lsb"] == pytest.approx(figures["dnl_lsb"])


def test_missing_code_fails():
    codes = table.phase_table()
    errors = {code: (0.0, 0.0) for code in codes[1:]}
    with pytest.raises(ModelError):
        table.edge_linearity(errors, codes)


def test_short_or_broken_table_fails():
    with pytest.raises(ModelError):
        table.linearity([0.0, 90.0])
    with pytest.raises(ModelError):
        table.linearity([0.0, 90.0, float("nan"), 270.0])


def test_record_missing_or_garbled_fails(tmp_path):
    with pytest.raises(ModelError):
        table.read_record(str(tmp_path / "none.csv"))
    garbled = tmp_path / "garbled.csv"
    garbled.write_text("code,i,q,rising_deg,falling_deg\n1,0,1,abc,0.2\n")
    with pytest.raises(ModelError):
        table.read_record(str(garbled))


def test_record_is_read_after_the_reference(tmp_path):
    record = tmp_path / "record.csv"
    record.write_text("# written by a test\ncode,i,q,fundamental_deg,rising_deg,falling_deg\n1,0,1,0.5,0.25,-0.75\n")
    errors = table.read_record(str(record))
    assert errors[1] == (0.25, -0.75)
    assert errors[equations.code_of((15, 0))] == (0.0, 0.0)
