"""Trim code choice and committed tables"""

import pytest

from quarel import run, tables, trim

STEP = 1.1 * 0.2 / 15


def ramp(start, step=STEP):
    return [start + code * step for code in range(16)]


def test_closest_code_on_a_rising_sweep():
    print("rising sweep, 1.1 V between codes 6 and 7, nearer 7")
    voltages = ramp(1.1 - 6.6 * STEP)
    assert trim.choose_code(voltages) == 7


def test_closest_code_on_a_falling_sweep():
    print("the same outputs in the other order")
    voltages = list(reversed(ramp(1.1 - 6.6 * STEP)))
    assert trim.choose_code(voltages) == 8


def test_unequal_errors_in_both_orders():
    print("one output 2 mV low, another 3 mV high, swapped places")
    voltages = [1.5] * 16
    voltages[3], voltages[12] = 1.098, 1.103
    assert trim.choose_code(voltages) == 3
    voltages[3], voltages[12] = 1.103, 1.098
    assert trim.choose_code(voltages) == 12


def test_short_or_garbled_sweep_fails():
    with pytest.raises(ValueError):
        trim.choose_code(ramp(1.0)[:15])
    with pytest.raises(ValueError):
        trim.choose_code(ramp(1.0)[:15] + [float("nan")])


def test_sweep_figures_in_any_order():
    found = [(f"vout_code{code}", 1.0 + code) for code in reversed(range(16))]
    assert trim.sweep_outputs(found) == [1.0 + code for code in range(16)]
    with pytest.raises(run.RunError):
        trim.sweep_outputs(found[1:])


def test_table_reads_codes(tmp_path):
    path = tmp_path / "trim.toml"
    path.write_text("[codes]\ntt = 7\nss_cold = 12\n")
    assert tables.trim_code("tt", path) == 7
    assert tables.trim_code("ss_cold", path) == 12


@pytest.mark.parametrize("text", [
    "",
    "[codes\ntt = 7\n",
    "[codes]\ntt = 16\n",
    "[codes]\ntt = -1\n",
    "[codes]\ntt = \"7\"\n",
    "[codes]\ntt = true\n",
    "[codes]\nff_hot = 3\n",
    "codes = 7\n",
])
def test_missing_or_garbled_table_fails(tmp_path, text):
    path = tmp_path / "trim.toml"
    path.write_text(text)
    with pytest.raises(tables.TableError):
        tables.trim_code("tt", path)


def test_absent_table_fails(tmp_path):
    with pytest.raises(tables.TableError):
        tables.trim_code("tt", tmp_path / "none.toml")


def test_committed_table_covers_every_corner():
    for corner in trim.corners():
        assert tables.trim_code(corner) in tables.CODES


@pytest.mark.parametrize("text", ["", "minimum_drive_v = 0\n", "minimum_drive_v = \"3\"\n", "drive = 3\n"])
def test_bad_drive_table_fails(tmp_path, text):
    path = tmp_path / "drive.toml"
    path.write_text(text)
    with pytest.raises(tables.TableError):
        tables.minimum_drive(path)
