import numpy as np
import pytest

import ra_restart_post
from adc_measure import MeasureError

VDD = 1.2
SLOT, CONVERSION, FIRST = 62.5e-9, 1e-6, 72.5e-9
STOP = {"a": FIRST + 9 * SLOT + 45e-9, "b": FIRST + 2 * CONVERSION + 15 * SLOT + 45e-9}
REFRESH = {"a": STOP["a"] + 5.3e-6, "b": STOP["b"] + 50.3e-6}
RESIDUE = 7.8e-3


def pulse(time, starts, width):
    high = np.zeros_like(time)
    for start in starts:
        high[(time >= start) & (time < start + width)] = VDD
    return high


def lane_waves(time, lane, gain_before, gain_after, vb_before, vb_after, early):
    """Refresh and three firings after reset and after the restart, each firing's residue turning sign."""
    refreshes = [FIRST, REFRESH[lane]]
    fires = [start + n * CONVERSION + 12 * SLOT for start in refreshes for n in range(3)]
    if lane == "a":
        fires = fires[3:]
    residue, output = np.zeros_like(time), np.zeros_like(time)
    for index, fire in enumerate(fires):
        sign = 1.0 if index % 2 == 0 else -1.0
        gain = gain_after if fire > STOP[lane] else gain_before
        residue[(time >= fire - 0.5 * SLOT) & (time < fire)] = sign * RESIDUE
        output[(time >= fire + 0.5 * SLOT) & (time < fire + 2 * SLOT)] = gain * sign * RESIDUE + 3e-3
    valid = [REFRESH[lane] + 2 * CONVERSION + 14 * SLOT]
    if lane == "b":
        valid.insert(0, FIRST + 2 * CONVERSION + 14 * SLOT)
    if early:
        valid.append(STOP[lane] + 5.05e-6)
    return {
        f"v(x{lane}.inp)": 0.6 + residue / 2, f"v(x{lane}.inn)": 0.6 - residue / 2,
        f"v(x{lane}.resp)": 0.7 + output / 2, f"v(x{lane}.resn)": 0.7 - output / 2,
        f"v(x{lane}.xdut.vb)": np.where(time > STOP[lane], vb_after, vb_before),
        f"v(amp_en_{lane})": pulse(time, fires, SLOT),
        f"v(bias_en_{lane})": pulse(time, [r for r in refreshes if lane == "b" or r > STOP[lane]], 11 * SLOT),
        f"v(code_valid_{lane})": pulse(time, valid, SLOT),
        f"v(clock_lost_{lane})": pulse(time, [STOP[lane] + 1e-6], REFRESH[lane] - STOP[lane] - 1.2e-6),
    }


def write_case(folder, gain_a=18.18, gain_b=17.64, vb_a=0.2405, vb_b=0.2385, early=False, restart_a=True):
    time = np.arange(0, 56.6e-6, 5e-9)
    columns = {"time": time}
    columns.update(lane_waves(time, "a", 18.0, gain_a, 0.24, vb_a, early))
    columns.update(lane_waves(time, "b", 18.0, gain_b, 0.24, vb_b, False))
    if not restart_a:
        columns["v(bias_en_a)"] = np.zeros_like(time)
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    np.savetxt(folder / "ra_restart.txt", rows, fmt="%.9e", header=" ".join(names), comments="")
    (folder / "times.txt").write_text(f"slot {SLOT}\nstop_a {STOP['a']}\nstop_b {STOP['b']}\n")


def test_known_gains_and_holds(tmp_path):
    write_case(tmp_path)
    result = ra_restart_post.restart_figures(tmp_path, VDD)
    assert result["gain_ref"] == pytest.approx(18.0, rel=1e-4)
    assert result["gain_change_a_pct"] == pytest.approx(1.0, abs=1e-3)
    assert result["gain_change_b_pct"] == pytest.approx(-2.0, abs=1e-3)
    assert result["gain_change_pct"] == pytest.approx(2.0, abs=1e-3)
    assert result["restart_gain_min"] == pytest.approx(17.64, rel=1e-4)
    assert result["restart_gain_max"] == pytest.approx(18.18, rel=1e-4)
    assert result["vb_change_a_mv"] == pytest.approx(0.5, abs=1e-6)
    assert result["vb_change_mv"] == pytest.approx(1.5, abs=1e-6)
    assert result["trip_a_ns"] == pytest.approx(1000, abs=6)
    assert result["early_valid_codes"] == 0


def test_worst_taken_in_either_order(tmp_path):
    write_case(tmp_path, gain_a=17.64, gain_b=18.18, vb_a=0.2385, vb_b=0.2405)
    result = ra_restart_post.restart_figures(tmp_path, VDD)
    assert result["gain_change_pct"] == pytest.approx(2.0, abs=1e-3)
    assert result["restart_gain_min"] == pytest.approx(17.64, rel=1e-4)
    assert result["vb_change_mv"] == pytest.approx(1.5, abs=1e-6)


def test_early_valid_code_counts(tmp_path):
    write_case(tmp_path, early=True)
    result = ra_restart_post.restart_figures(tmp_path, VDD)
    assert result["early_valid_a"] == 1
    assert result["early_valid_codes"] == 1


def test_lane_without_restart_fails(tmp_path):
    write_case(tmp_path, restart_a=False)
    with pytest.raises(MeasureError, match="lane a"):
        ra_restart_post.restart_figures(tmp_path, VDD)


def test_missing_stop_time_fails(tmp_path):
    write_case(tmp_path)
    (tmp_path / "times.txt").write_text(f"slot {SLOT}\nstop_a {STOP['a']}\n")
    with pytest.raises(MeasureError, match="lacks"):
        ra_restart_post.restart_figures(tmp_path, VDD)


def test_garbled_table_fails(tmp_path):
    write_case(tmp_path)
    (tmp_path / "ra_restart.txt").write_text("time v(xa.inp)\n0 0.6\nnan\n")
    with pytest.raises(MeasureError):
        ra_restart_post.restart_figures(tmp_path, VDD)
