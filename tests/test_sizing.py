# sizing measurement tests

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "sizing"))
import sweep  # noqa: E402


def exponential_device(threshold, slope, ratio, vgs):
    """Subthreshold curve that passes 100 nA * W/L at threshold, slope in V per decade."""
    return sweep.THRESHOLD_CURRENT * ratio * 10 ** ((vgs - threshold) / slope)


def ekv_device(vgs, threshold=0.5, factor=1.3, thermal=0.02585, scale=1e-6):
    """EKV curve and its exact gm/ID."""
    u = (vgs - threshold) / (2 * factor * thermal)
    log_term = np.logaddexp(0, u)
    current = scale * log_term ** 2
    sigmoid = 1 / (1 + np.exp(-u))
    return current, sigmoid / (factor * thermal * log_term)


# constant-current threshold

def test_threshold_of_a_known_curve():
    vgs = np.arange(0, 1.2, 0.002)
    for ratio in (1 / 0.15, 2.8, 1.0):
        current = exponential_device(0.55, 0.085, ratio, vgs)
        assert sweep.threshold_cc(vgs, current, ratio) == pytest.approx(0.55, abs=1e-4)


def test_threshold_sees_a_ratio_off_by_two():
    vgs = np.arange(0, 1.2, 0.002)
    current = exponential_device(0.55, 0.085, 2.8, vgs)
    assert sweep.threshold_cc(vgs, current, 5.6) == pytest.approx(0.55 + 0.085 * math.log10(2), abs=1e-4)
    assert sweep.threshold_cc(vgs, current, 1.4) == pytest.approx(0.55 - 0.085 * math.log10(2), abs=1e-4)


def test_threshold_takes_magnitude_of_a_pfet_current():
    vgs = np.arange(0, 1.2, 0.002)
    current = -exponential_device(0.7, 0.1, 1.0, vgs)
    assert sweep.threshold_cc(vgs, current, 1.0) == pytest.approx(0.7, abs=1e-4)


@pytest.mark.parametrize("vgs, current", [
    ([], []),
    ([0.5], [1e-6]),
    ([0.0, 0.5, 1.0], [1e-9, 1e-7]),
    ([0.0, 0.5, 1.0], [1e-9, float("nan"), 1e-5]),
    ([1.0, 0.5, 0.0], [1e-5, 1e-7, 1e-9]),
    ([0.0, 0.5, 1.0], [1e-12, 1e-11, 1e-10]),
    ([0.0, 0.5, 1.0], [1e-6, 1e-5, 1e-4]),
])
def test_threshold_rejects_bad_curves(vgs, current):
    with pytest.raises(ValueError):
        sweep.threshold_cc(vgs, current, 1.0)


def test_threshold_interpolates_in_log_between_coarse_points():
    vgs = np.arange(0, 1.2, 0.05)
    current = exponential_device(0.5321, 0.085, 1.0, vgs)
    assert sweep.threshold_cc(vgs, current, 1.0) == pytest.approx(0.5321, abs=1e-6)


def test_threshold_rejects_a_bad_ratio():
    vgs = np.arange(0, 1.2, 0.01)
    with pytest.raises(ValueError):
        sweep.threshold_cc(vgs, exponential_device(0.5, 0.08, 1.0, vgs), 0.0)


# gm/ID

def test_gmid_point_on_an_ekv_curve():
    vgs = np.arange(0, 1.8, 0.001)
    current, exact = ekv_device(vgs)
    for target in (25.0, 20.0, 10.0, 5.0):
        point, level = sweep.gmid_point(vgs, current, target)
        expected = np.interp(-target, -exact, vgs)
        assert point == pytest.approx(expected, abs=2e-3)
        assert level == pytest.approx(np.interp(point, vgs, current), rel=0.02, abs=0)


def test_gmid_point_interpolates_the_current():
    vgs = np.arange(0, 1.8, 0.005)
    current, _ = ekv_device(vgs)
    for target in (22.0, 13.0, 6.0):
        point, level = sweep.gmid_point(vgs, current, target)
        exact, _ = ekv_device(np.array([point]))
        assert level == pytest.approx(exact[0], rel=2e-3, abs=0)


def test_gmid_point_takes_the_strong_inversion_crossing():
    vgs = np.arange(0, 1.8, 0.001)
    current, exact = ekv_device(vgs)
    floored = current + 1e-12
    point, _ = sweep.gmid_point(vgs, floored, 10.0)
    assert point == pytest.approx(np.interp(-10.0, -exact, vgs), abs=2e-3)
    assert point > 0.5


def test_gmid_crossings_count_a_bump():
    vgs = np.arange(0, 1.0, 0.001)
    profile = 25 - 20 * vgs + 4 * np.exp(-((vgs - 0.5) / 0.05) ** 2)
    log_current = np.concatenate(([0.0], np.cumsum(0.5 * (profile[1:] + profile[:-1]) * np.diff(vgs))))
    current = 1e-12 * np.exp(log_current)
    assert sweep.gmid_crossings(vgs, current, 17.0) == 2
    assert sweep.gmid_crossings(vgs, current, 12.0) == 1
    assert sweep.gmid_crossings(vgs, current, 30.0) == 0
    point, _ = sweep.gmid_point(vgs, current, 17.0)
    assert 0.52 < point < 0.56


def test_gmid_point_out_of_reach():
    vgs = np.arange(0, 1.8, 0.001)
    current, _ = ekv_device(vgs)
    assert sweep.gmid_point(vgs, current, 40.0) is None
    assert sweep.gmid_point(vgs[:600], current[:600], 2.0) is None


@pytest.mark.parametrize("vgs, current, target", [
    ([], [], 10.0),
    ([0.0, 0.5, 1.0], [1e-9, 1e-7], 10.0),
    ([0.0, 0.5, 1.0], [0.0, 1e-7, 1e-5], 10.0),
    ([0.0, 0.5, 1.0], [1e-9, float("inf"), 1e-5], 10.0),
    ([0.0, 0.5, 0.5], [1e-9, 1e-7, 1e-5], 10.0),
    ([0.0, 0.5, 1.0], [1e-9, 1e-7, 1e-5], -10.0),
])
def test_gmid_point_rejects_bad_input(vgs, current, target):
    with pytest.raises(ValueError):
        sweep.gmid_point(vgs, current, target)


# coupling steps and levels

def step_waveform(size, at=2e-9, rise=100e-12, base=0.8):
    t = np.linspace(0, 4e-9, 801)
    return t, base + size * np.clip((t - at) / rise, 0, 1)


def test_step_of_a_known_fall():
    t, v = step_waveform(-0.1)
    assert sweep.step(t, v, 1.5e-9, 3e-9) == pytest.approx(-0.1, abs=1e-9)


def test_step_of_a_known_rise():
    t, v = step_waveform(0.25)
    assert sweep.step(t, v, 1.5e-9, 3e-9) == pytest.approx(0.25, abs=1e-9)


def test_step_ignores_a_window_before_the_edge():
    t, v = step_waveform(-0.1)
    assert sweep.step(t, v, 0.5e-9, 1.5e-9) == pytest.approx(0.0, abs=1e-12)


def test_level_at_interpolates():
    t, v = step_waveform(-0.1)
    assert sweep.level_at(t, v, 2.0525e-9) == pytest.approx(0.7475, abs=1e-9)


@pytest.mark.parametrize("before, after", [(3e-9, 1.5e-9), (1.5e-9, 1.5e-9), (-1e-9, 3e-9), (1.5e-9, 5e-9)])
def test_step_rejects_bad_times(before, after):
    t, v = step_waveform(-0.1)
    with pytest.raises(ValueError):
        sweep.step(t, v, before, after)


def test_step_rejects_garbled_waveforms():
    t, v = step_waveform(-0.1)
    broken = v.copy()
    broken[400] = np.nan
    with pytest.raises(ValueError):
        sweep.step(t, broken, 1.5e-9, 3e-9)
    with pytest.raises(ValueError):
        sweep.step(t[:-1], v, 1.5e-9, 3e-9)
    with pytest.raises(ValueError):
        sweep.step(t[::-1], v, 1.5e-9, 3e-9)
    with pytest.raises(ValueError):
        sweep.step([], [], 1.5e-9, 3e-9)


def test_settled_passes_a_flat_level_and_rejects_a_moving_one():
    t, v = step_waveform(-0.1)
    assert sweep.settled(t, v, 2.5e-9, 3.5e-9) == pytest.approx(0.7, abs=1e-9)
    with pytest.raises(ValueError):
        sweep.settled(t, v, 1.5e-9, 3.5e-9)


# read current

def test_read_current_of_a_one():
    t = np.linspace(0, 4e-9, 401)
    branch = np.where(t > 1e-9, -20e-6, 0.0)
    assert sweep.read_current(t, branch, 2e-9, 3e-9) == pytest.approx(20e-6, rel=1e-9, abs=0)


def test_read_current_averages_the_window_only():
    t = np.arange(401) * 1e-11
    branch = np.full_like(t, -5e-12)
    branch[50:150] = -1e-3
    branch[200:] = -15e-12
    assert sweep.read_current(t, branch, 1.6e-9, 1.99e-9) == pytest.approx(5e-12, rel=1e-6, abs=0)
    assert sweep.read_current(t, branch, 2e-9, 3.9e-9) == pytest.approx(15e-12, rel=1e-6, abs=0)
    # 0.19 ns at 5 pA, a 10 ps ramp to 15 pA, then 0.2 ns at 15 pA
    assert sweep.read_current(t, branch, 1.8e-9, 2.2e-9) == pytest.approx(10.125e-12, rel=1e-6, abs=0)


@pytest.mark.parametrize("start, end", [(3e-9, 2e-9), (2e-9, 2e-9), (-1e-9, 1e-9), (3e-9, 5e-9)])
def test_read_current_rejects_bad_windows(start, end):
    t = np.linspace(0, 4e-9, 401)
    with pytest.raises(ValueError):
        sweep.read_current(t, np.full_like(t, -1e-6), start, end)


def test_read_current_rejects_garbled_input():
    t = np.linspace(0, 4e-9, 401)
    branch = np.full_like(t, -1e-6)
    branch[200] = np.inf
    with pytest.raises(ValueError):
        sweep.read_current(t, branch, 1e-9, 3e-9)
    with pytest.raises(ValueError):
        sweep.read_current(t, branch[:10], 1e-9, 3e-9)


# storage capacitance

def test_capacitance_from_the_branch_current():
    frequency, farads, conductance = 1e6, 14.8e-15, 1e-12
    admittance = complex(conductance, 2 * math.pi * frequency * farads)
    branch = -admittance
    assert sweep.capacitance(frequency, branch.imag) == pytest.approx(farads, rel=1e-9, abs=0)
    assert sweep.capacitance(frequency, branch.imag, amplitude=2.0) == pytest.approx(farads / 2, rel=1e-9, abs=0)


@pytest.mark.parametrize("frequency, value", [(0.0, -1e-7), (-1e6, -1e-7), (1e6, float("nan")), (1e6, None)])
def test_capacitance_rejects_bad_input(frequency, value):
    with pytest.raises(ValueError):
        sweep.capacitance(frequency, value)


# worst of several

def test_worst_picks_the_lowest_in_either_order():
    assert sweep.worst({"ss": 0.25, "sf": 0.39}) == ("ss", 0.25)
    assert sweep.worst({"ss": 0.39, "sf": 0.25}) == ("sf", 0.25)


def test_worst_picks_the_highest_in_either_order():
    assert sweep.worst({"tt": 4e-12, "ff": 1.2e-10}, lowest=False) == ("ff", 1.2e-10)
    assert sweep.worst({"tt": 1.2e-10, "ff": 4e-12}, lowest=False) == ("tt", 1.2e-10)


def test_worst_keeps_the_sign():
    assert sweep.worst({"ss": -0.05, "sf": 0.2}) == ("ss", -0.05)
    assert sweep.worst({"ss": 0.2, "sf": -0.05}) == ("sf", -0.05)


@pytest.mark.parametrize("values", [{}, {"ss": float("nan"), "sf": 0.2}, {"ss": "0.2"}, {"ss": None}])
def test_worst_rejects_bad_values(values):
    with pytest.raises(ValueError):
        sweep.worst(values)


# netlist and output parsing

CELL_TEXT = """\
* nokit cell
.subckt gain_cell WBL RBL WWL RWL RWLB VSS
xw WBL WWL SN VSS nokit_nfet w=0.5 l=1.2 ad=0.1 as=0.1 pd=1 ps=1
xr RBL SN RWL VSS nokit_nfet w=0.9 l=0.35 ad=0.2 as=0.2 pd=2 ps=2
xc SN VSS nokit_cap w=2 l=2
.ends gain_cell
"""


def test_device_size_finds_the_gated_device():
    assert sweep.device_size(CELL_TEXT, "gain_cell", "SN") == (0.9, 0.35)
    assert sweep.device_size(CELL_TEXT, "gain_cell", "wwl") == (0.5, 1.2)


def test_device_size_rejects_missing_or_garbled_devices():
    with pytest.raises(ValueError):
        sweep.device_size(CELL_TEXT, "other_cell", "SN")
    with pytest.raises(ValueError):
        sweep.device_size(CELL_TEXT, "gain_cell", "RBL")
    with pytest.raises(ValueError):
        sweep.device_size(CELL_TEXT.replace("l=0.35", "l=abc"), "gain_cell", "SN")
    with pytest.raises(ValueError):
        sweep.device_size(CELL_TEXT.replace(" l=0.35", ""), "gain_cell", "SN")
    with pytest.raises(ValueError):
        sweep.device_size(CELL_TEXT.replace("xw WBL WWL", "xw WBL SN"), "gain_cell", "SN")


def test_read_table_reads_columns(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text(" time  v(xone.sn)  i(vrblone)\n 0.0  0.0  -1e-15\n 1e-9  0.5  -2e-5\n")
    table = sweep.read_table(path)
    assert list(table) == ["time", "v(xone.sn)", "i(vrblone)"]
    assert table["v(xone.sn)"][1] == 0.5
    assert table["i(vrblone)"][1] == -2e-5


@pytest.mark.parametrize("text", [
    "",
    " time  v(sn)\n",
    " time  v(sn)\n 0.0  0.1\n 1e-9\n",
    " time  v(sn)\n 0.0  0.1\n 1e-9  abc\n",
    " time  v(sn)\n 0.0  nan\n",
    " time  i(vs1)  i(vs1)\n 1e6  -1e-15  -9e-8\n",
])
def test_read_table_rejects_garbled_files(tmp_path, text):
    path = tmp_path / "run.dat"
    path.write_text(text)
    with pytest.raises(ValueError):
        sweep.read_table(path)


def test_read_table_rejects_a_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        sweep.read_table(tmp_path / "absent.dat")


def test_check_log_accepts_a_clean_run():
    sweep.check_log("Doing analysis at TEMP = 27\n"
                    "Warning: Pdibl1 = -0.0419728 is negative.\n"
                    "Note: Simulation executed from .control section \n")


@pytest.mark.parametrize("text", [
    "Error: unknown subckt: x1 a b nokit_nfet\nNote: Simulation executed from .control section \n",
    "doAnalyses: TRAN:  Timestep too small\nNote: Simulation executed from .control section \n",
    "Warning: singular matrix:  check node sn\nNote: Simulation executed from .control section \n",
    "Doing analysis at TEMP = 27\n",
    "",
])
def test_check_log_rejects_faults(text):
    with pytest.raises(RuntimeError):
        sweep.check_log(text)


# table text

@pytest.mark.parametrize("value, text", [
    (0.208, "0.208"), (3690.4, "3690"), (-83.14, "-83.1"), (3.78e-24, "0.000"), (-1.2e-17, "0.000"), (11.0, "11.0"),
])
def test_plain_numbers(value, text):
    assert sweep.plain(value, digits=3, decimals=3) == text


def test_plain_rejects_nan():
    with pytest.raises(ValueError):
        sweep.plain(float("nan"))


def test_the_kit_library_comes_from_pdk_root():
    assert sweep.kit_library({"PDK_ROOT": "/kits"}) == Path("/kits/sky130A/libs.tech/combined/sky130.lib.spice")
    with pytest.raises(RuntimeError, match="PDK_ROOT"):
        sweep.kit_library({})
