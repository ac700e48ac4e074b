import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import waves
from waves import CASES
from watcap import measure
from watcap.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent


def held(columns):
    return measure.held_values(columns["time"], columns["v(clk)"], measure.vm_of(columns))


def roundtrip(tmp_path, name, columns):
    path = waves.write(tmp_path / name, columns)
    return measure.read_waveform(path, tuple(columns))


# reading records

GOOD = "time v(clk) v(vout) vcm\n0 0 1.65 1.65\n1e-6 1.2 1.7 1.65\n2e-6 0 1.7 1.65\n"

BAD = {
    "empty": ("", "empty"),
    "blank": ("\n  \n", "empty"),
    "header_only": ("time v(clk) v(vout) v(vcm)\n", "no data rows"),
    "garbled": ("time v(clk) v(vout) v(vcm)\n0 0 1.65 1.65\n1e-6 1.2 1.7x 1.65\n", "line 3"),
    "short_row": ("time v(clk) v(vout) v(vcm)\n0 0 1.65 1.65\n1e-6 1.2 1.7\n", "3 fields"),
    "long_row": ("time v(clk) v(vout) v(vcm)\n0 0 1.65 1.65 7\n", "5 fields"),
    "missing_column": ("time v(clk) v(vout)\n0 0 1.65\n1e-6 1.2 1.7\n", "v(vcm)"),
    "nan": ("time v(clk) v(vout) v(vcm)\n0 0 1.65 1.65\n1e-6 1.2 nan 1.65\n", "non-finite"),
    "repeated_time": ("time v(clk) v(vout) v(vcm)\n0 0 1.65 1.65\n0 1.2 1.7 1.65\n",
                      "does not increase"),
    "backwards_time": ("time v(clk) v(vout) v(vcm)\n1e-6 0 1.65 1.65\n0 1.2 1.7 1.65\n",
                       "does not increase"),
    "no_header": ("0 0 1.65 1.65\n1e-6 1.2 1.7 1.65\n", "not time"),
}


def test_reader_takes_bare_node_names(tmp_path):
    path = tmp_path / "good.dat"
    path.write_text(GOOD)
    wave = measure.read_waveform(path, measure.WAVE_COLUMNS)
    assert list(wave) == list(measure.WAVE_COLUMNS)
    assert wave["v(vcm)"] == pytest.approx([1.65] * 3)
    assert wave["v(vout)"][1] == pytest.approx(1.7)


@pytest.mark.parametrize("case", sorted(BAD))
def test_reader_rejects_bad_records(tmp_path, case):
    text, message = BAD[case]
    path = tmp_path / f"{case}.dat"
    path.write_text(text)
    with pytest.raises(MeasureError) as error:
        measure.read_waveform(path, measure.WAVE_COLUMNS)
    assert str(path) in str(error.value)
    assert message in str(error.value)


def test_reader_rejects_missing_file(tmp_path):
    path = tmp_path / "absent.dat"
    with pytest.raises(MeasureError, match="absent.dat: file not found"):
        measure.read_waveform(path, measure.WAVE_COLUMNS)


def test_measure_error_is_a_value_error():
    assert issubclass(MeasureError, ValueError)


# held values

def test_held_value_is_read_before_the_falling_edge():
    columns = waves.loop_record(0.25, start=0.25)
    reads, values = held(columns)
    assert np.diff(reads) == pytest.approx(waves.PERIOD, rel=1e-6)
    assert reads[0] == pytest.approx(waves.read_time(0), abs=1e-9)
    assert values == pytest.approx(0.25, abs=3e-5)


def test_reading_at_the_rising_edge_gives_another_value():
    # with CLK inverted the read lands 0.5 us before the end of SAMPLE, on the bump
    right = held(waves.loop_record(0.25))[1][-1]
    wrong = held(waves.loop_record(0.25, inverted=True))[1][-1]
    assert abs(wrong - right) > 2e-3


def test_clock_threshold_follows_the_clock_level():
    columns = waves.loop_record(0.25)
    for scale in (0.9, 2.75):
        scaled = dict(columns, **{"v(clk)": columns["v(clk)"] * scale})
        assert held(scaled)[0] == pytest.approx(held(columns)[0], abs=1e-9)


def test_dip_at_hold_start_returns_the_held_value():
    # DR4: a 16% dip at each HOLD start moves the cycle mean but not the held value
    case = CASES["loop"]
    level = case["pos"]
    columns = waves.loop_record(level, bump=0.0)
    figures = measure.loop_figures(columns, waves.loop_record(case["neg"], bump=0.0))
    tau = case["dip_tau"]
    dip_area = case["dip_fraction"] * tau * (1 - math.exp(-waves.HALF / tau)) / waves.PERIOD
    assert figures["vm_pos_mv"] == pytest.approx(1e3 * level, abs=0.05)
    assert figures["mean_pos_mv"] == pytest.approx(1e3 * level * (1 - dip_area), abs=0.02)
    assert figures["vm_pos_mv"] - figures["mean_pos_mv"] > 2.0


# loop and offset

def test_loop_figures():
    case = CASES["loop"]
    figures = measure.loop_figures(waves.loop_record(case["pos"]), waves.loop_record(case["neg"]))
    assert figures["vm_pos_mv"] == pytest.approx(249.7, abs=0.05)
    assert figures["vm_neg_mv"] == pytest.approx(-250.5, abs=0.05)
    assert figures["vm_error_mv"] == pytest.approx(0.3, abs=0.05)
    assert figures["gain"] == pytest.approx(1.0004, abs=2e-4)

    # a reader at mid-HOLD still sees the tail of the dip
    residue = case["dip_fraction"] * math.exp(-waves.HALF / 2 / case["dip_tau"])
    assert figures["gain_mid_hold"] == pytest.approx(1.0004 * (1 - residue), abs=2e-4)
    assert figures["gain"] - figures["gain_mid_hold"] > 2e-3


def test_loop_records_swapped():
    case = CASES["loop"]
    figures = measure.loop_figures(waves.loop_record(case["neg"]), waves.loop_record(case["pos"]))
    assert figures["gain"] == pytest.approx(-1.0004, abs=2e-4)
    assert figures["vm_error_mv"] == pytest.approx(500.5, abs=0.05)


@pytest.mark.parametrize("first, second, gain", [(0.2497, -0.2505, 1.0004),
                                                  (-0.2505, 0.2497, -1.0004)])
def test_loop_record_split_at_the_swap(first, second, gain):
    halves = measure.split_at_swap(waves.swapped_loop_record(first, second))
    figures = measure.loop_figures(*halves)
    assert figures["vm_pos_mv"] == pytest.approx(1e3 * first, abs=0.05)
    assert figures["gain"] == pytest.approx(gain, abs=2e-4)


def test_loop_rejects_a_frozen_output():
    case = CASES["loop"]
    frozen = waves.loop_record(case["pos"], levels=[case["pos"]] * case["cycles"])
    with pytest.raises(MeasureError, match="did not update"):
        measure.loop_figures(frozen, waves.loop_record(case["neg"]))
    with pytest.raises(MeasureError, match="did not update"):
        measure.loop_figures(waves.loop_record(case["pos"]),
                             waves.loop_record(case["neg"], levels=[case["neg"]] * case["cycles"]))


def test_loop_record_without_a_swap():
    columns = waves.swapped_loop_record(0.2497, -0.2505)
    columns["v(swap)"] = np.zeros_like(columns["v(swap)"])
    with pytest.raises(MeasureError, match="no step"):
        measure.split_at_swap(columns)


def residue(start, level, coefficient, updates):
    return (start - level) * (1 - coefficient) ** updates


def test_loop_settled_value_is_the_limit_not_the_last_read():
    # 9 updates from 20 mV leave 1.22 mV, and 17 from the swap 2.58 mV
    figures = measure.loop_figures(*waves.bench_loop_halves(0.2497, -0.2505))
    left_pos = residue(0.2697, 0.2497, 0.267, 9)
    left_neg = residue(0.2497 + left_pos, -0.2505, 0.267, 17)
    assert figures["vm_pos_mv"] == pytest.approx(249.7, abs=1e-4)
    assert figures["vm_neg_mv"] == pytest.approx(-250.5, abs=1e-4)
    assert figures["vm_error_mv"] == pytest.approx(0.3, abs=1e-4)
    assert figures["gain"] == pytest.approx(1.0004, abs=1e-7)
    assert figures["held_pos_mv"] == pytest.approx(1e3 * (0.2497 + left_pos), abs=1e-4)
    assert figures["held_neg_mv"] == pytest.approx(1e3 * (-0.2505 + left_neg), abs=1e-4)
    assert figures["gain_held"] - figures["gain"] == pytest.approx(
        (left_pos - left_neg) / 0.5, abs=1e-7)


@pytest.mark.parametrize("coefficients", [(0.18, 0.36), (0.36, 0.18)])
def test_loop_halves_keep_their_own_ratio(coefficients):
    figures = measure.loop_figures(*waves.bench_loop_halves(0.2497, -0.2505, coefficients))
    assert figures["ratio_pos"] == pytest.approx(1 - coefficients[0], abs=1e-6)
    assert figures["ratio_neg"] == pytest.approx(1 - coefficients[1], abs=1e-6)
    assert figures["vm_pos_mv"] == pytest.approx(249.7, abs=1e-4)
    assert figures["gain"] == pytest.approx(1.0004, abs=1e-7)


def test_loop_leaves_clipped_updates_out():
    # the first two updates after the swap are held to 100 mV
    halves = waves.bench_loop_halves(0.2497, -0.2505, slew=0.1)
    assert np.diff(measure.held_values(halves[1]["time"], halves[1]["v(clk)"],
                                       measure.vm_of(halves[1]))[1])[0] == pytest.approx(-0.1)
    figures = measure.loop_figures(*halves)
    assert figures["vm_neg_mv"] == pytest.approx(-250.5, abs=1e-4)


def test_loop_rejects_a_half_still_clipping():
    with pytest.raises(MeasureError, match="does not converge"):
        measure.loop_figures(*waves.bench_loop_halves(0.2497, -0.2505, slew=0.02))


def test_loop_rejects_ragged_reads():
    # 3 uV alternating on every read after the swap hides the microvolts the gain needs
    with pytest.raises(MeasureError, match="depart"):
        measure.loop_figures(*waves.bench_loop_halves(0.2497, -0.2505, noise=3e-6))
    figures = measure.loop_figures(*waves.bench_loop_halves(0.2497, -0.2505, noise=0.2e-6))
    assert figures["vm_neg_mv"] == pytest.approx(-250.5, abs=1e-3)


@pytest.mark.parametrize("cycles, what", [((9, 18), "x = \\+0.25: 7 held values"),
                                          ((10, 17), "x = -0.25: 9 held values")])
def test_loop_rejects_a_short_half(cycles, what):
    with pytest.raises(MeasureError, match=what):
        measure.loop_figures(*waves.bench_loop_halves(0.2497, -0.2505, cycles=cycles))


def test_loop_rejects_a_drifting_output():
    # no update, a leak of 50 uV a cycle
    case = CASES["loop"]
    drifting = waves.loop_record(0.27, levels=[0.27 - 50e-6 * k for k in range(10)])
    with pytest.raises(MeasureError, match="did not update"):
        measure.loop_figures(drifting, waves.loop_record(case["neg"]))


@pytest.mark.parametrize("level", [-0.0032, 0.0032])
def test_offset_keeps_its_sign(level):
    figures = measure.offset_figures(waves.offset_record(level))
    assert figures["vm_mv"] == pytest.approx(1e3 * level, abs=1e-4)
    assert figures["vm_abs_mv"] == pytest.approx(3.2, abs=1e-4)
    assert figures["ratio"] == pytest.approx(0.75, abs=1e-6)


def test_offset_is_the_limit_not_the_last_value():
    # after nine updates from 20 mV, 1.7 mV of the start is still left in the last value
    case = CASES["offset"]
    figures = measure.offset_figures(waves.offset_record(case["level"]))
    left = (case["start"] - case["level"]) * (1 - case["coefficient"]) ** (case["cycles"] - 1)
    assert figures["last_mv"] == pytest.approx(1e3 * (case["level"] + left), abs=1e-3)
    assert figures["start_mv"] == pytest.approx(1e3 * (case["start"] - case["level"]), abs=1e-3)


@pytest.mark.parametrize("start, level", [(0.020, -0.0032), (-0.0032, 0.020)])
def test_offset_from_either_side(start, level):
    figures = measure.offset_figures(waves.offset_record(level, start=start))
    assert figures["vm_mv"] == pytest.approx(1e3 * level, abs=1e-4)


def test_offset_rejects_a_frozen_output():
    levels = [0.0015] * CASES["offset"]["cycles"]
    with pytest.raises(MeasureError, match="did not update"):
        measure.offset_figures(waves.offset_record(0.0, levels=levels))


def test_offset_rejects_a_run_without_sample_updates():
    # no SAMPLE: VOUT stays at the start and only leaks 50 uV a cycle
    levels = [0.020 - 50e-6 * k for k in range(CASES["offset"]["cycles"])]
    with pytest.raises(MeasureError, match="does not converge"):
        measure.offset_figures(waves.offset_record(0.0, levels=levels))


def test_offset_rejects_a_run_that_starts_at_its_answer():
    with pytest.raises(MeasureError, match="starts"):
        measure.offset_figures(waves.offset_record(0.0015, start=0.0025))


def test_offset_start_is_the_read_before_the_first_update():
    # a first read 592 mV away, left by the operating point's transient, is no start
    levels = [-0.592] + waves.geometric_levels(0.0025, 0.0015, 0.25, 10)
    with pytest.raises(MeasureError, match="starts 1 mV"):
        measure.offset_figures(waves.offset_record(0.0015, levels=levels))
    levels = [-0.592] + waves.geometric_levels(0.0215, 0.0015, 0.25, 10)
    figures = measure.offset_figures(waves.offset_record(0.0015, levels=levels))
    assert figures["start_mv"] == pytest.approx(20.0, abs=1e-3)


def test_offset_rejects_a_wrong_loop_coefficient():
    with pytest.raises(MeasureError, match="shrink by"):
        measure.offset_figures(waves.offset_record(-0.0032, coefficient=0.7))


# convergence

@pytest.mark.parametrize("start, limit", [(0.3, 0.1), (0.1, 0.3)])
def test_geometric_convergence_known_answer(start, limit):
    values = waves.geometric_levels(start, limit, 0.2, 6)
    fit = measure.geometric_convergence(values, "case")
    assert fit.limit == pytest.approx(limit, abs=1e-12)
    assert fit.ratio == pytest.approx(0.8, abs=1e-12)
    assert fit.distance == pytest.approx(start - limit, abs=1e-12)


def test_geometric_convergence_needs_four_values():
    with pytest.raises(MeasureError, match="3 held values"):
        measure.geometric_convergence([0.3, 0.25, 0.21], "case")


def test_geometric_convergence_rejects_a_ragged_record():
    values = np.array(waves.geometric_levels(0.02, 0.0, 0.25, 8))
    values[4] += 2e-3
    with pytest.raises(MeasureError, match="depart"):
        measure.geometric_convergence(values, "case")


# settling

@pytest.mark.parametrize("initial, final", [(-0.05, 0.20), (0.20, -0.05)])
def test_geometric_settling_count(initial, final):
    figures = measure.settling_figures(waves.settling_record(initial, final))
    assert figures["cycles"] == CASES["settling"]["expected_cycles"]
    assert figures["final_mv"] == pytest.approx(1e3 * final, abs=0.01)
    assert figures["initial_mv"] == pytest.approx(1e3 * initial, abs=0.01)


def test_settling_needs_28_cycles():
    measure.settling_figures(waves.settling_record(cycles_after=28))
    with pytest.raises(MeasureError, match="27 held values"):
        measure.settling_figures(waves.settling_record(cycles_after=27))


def test_settling_rejects_a_loop_that_does_not_follow():
    with pytest.raises(MeasureError):
        measure.settling_figures(waves.settling_record(follow=False))


def test_settling_rejects_a_record_without_a_step():
    columns = waves.settling_record()
    columns["v(xin)"] = np.full_like(columns["time"], 0.25)
    with pytest.raises(MeasureError, match="no step"):
        measure.settling_figures(columns)


def test_settling_final_value_is_the_limit():
    # with a = 0.2 the last of the 28 reads is still 0.6 mV short; against the limit the
    # count is 22 (0.8^21 < 1%), against the last read it would be 21
    after = np.array(waves.converging_levels(0.0, 0.25, 0.2, 28))
    cycles, final = measure.settling_count(after, 0.0)
    assert final == pytest.approx(0.25, abs=1e-9)
    assert cycles == 22
    assert 0.25 - after[-1] > 0.5e-3


@pytest.mark.parametrize("initial, final", [(0.0, 0.25), (0.25, 0.0)])
def test_settling_figures_print_the_limit_beside_the_last_read(initial, final):
    figures = measure.settling_figures(waves.settling_record(initial, final, coefficient=0.2))
    left = (final - initial) * 0.8 ** 27
    assert figures["final_mv"] == pytest.approx(1e3 * final, abs=1e-3)
    assert figures["held_mv"] == pytest.approx(1e3 * (final - left), abs=1e-3)
    assert figures["ratio"] == pytest.approx(0.8, abs=1e-6)
    assert figures["cycles"] == 22


def test_settling_rejects_a_loop_that_never_settles():
    # a = 0.12 leaves 0.88^27 = 3% of the step at the last read
    after = np.array(waves.converging_levels(0.0, 0.25, 0.12, 28))
    with pytest.raises(MeasureError, match="never stays"):
        measure.settling_count(after, 0.0)


def test_settling_rejects_a_record_still_clipping():
    # updates held to 10 mV each never reach the geometric part
    with pytest.raises(MeasureError, match="does not converge"):
        measure.settling_figures(waves.settling_record(0.0, 0.25, slew=0.01))


def test_settling_leaves_clipped_first_updates_out():
    figures = measure.settling_figures(waves.settling_record(0.0, 0.25, slew=0.04))
    assert figures["final_mv"] == pytest.approx(250, abs=1e-3)


def test_settling_rejects_a_tail_that_stops_updating():
    levels = waves.settling_levels(0.0, 0.25, 0.3, 4, 28)
    levels[16:] = [levels[16]] * (len(levels) - 16)
    with pytest.raises(MeasureError, match="does not converge|depart"):
        measure.settling_figures(waves.settling_record(0.0, 0.25, levels=levels))


def test_settling_rejects_a_drifting_tail():
    levels = np.array(waves.settling_levels(0.0, 0.25, 0.3, 4, 28))
    levels[4:] += 0.4e-3 * np.arange(28)
    with pytest.raises(MeasureError, match="does not converge|depart"):
        measure.settling_figures(waves.settling_record(0.0, 0.25, levels=list(levels)))


# self-test

@pytest.fixture(scope="module")
def nominal_shift():
    return measure.predict_selftest_shift(CASES["selftest"]["vdd"], 1)


def test_prediction_against_the_plan():
    plan = CASES["selftest"]["plan"]
    for vdd, shift_mv in zip(plan["vdd"], plan["shift_mv"]):
        assert 1e3 * measure.predict_selftest_shift(vdd, 1) == pytest.approx(shift_mv, abs=0.1)
        assert 1e3 * measure.predict_selftest_shift(vdd, 0) == pytest.approx(-shift_mv, abs=0.1)


@pytest.mark.parametrize("vm", [0.3, -0.2])
def test_gap_voltages_of_a_frame(vm):
    phases = measure.frame_phases(3.3, 1, vm)
    assert sum(duration for duration, _, _ in phases) == pytest.approx(8 * waves.PERIOD)
    force, precharge, hold, sample = phases
    assert force[1:] == (3.3, 0.0)
    assert precharge[0] == pytest.approx(1e-6)
    assert precharge[1:] == pytest.approx((1.65, -1.65))
    assert hold[1:] == (vm, vm)
    # with the proof mass at the virtual ground the gaps see the references alone
    assert sample == (waves.HALF, 1.0, -1.0)


def test_gap_voltages_follow_the_polarity():
    force, precharge, _, sample = measure.frame_phases(3.3, 0, 0.1)
    assert force[1:] == (0.0, 3.3)
    assert precharge[1:] == pytest.approx((-1.65, 1.65))
    assert sample[1:] == (1.0, -1.0)


def test_prediction_softens_with_the_reference():
    # the references' field in SAMPLE pulls the mass further out, whatever Vm holds
    x_low = measure.predict_selftest_shift(3.3, 1, vo=1.0) / 1.0
    x_high = measure.predict_selftest_shift(3.3, 1, vo=2.0) / 2.0
    assert x_high / x_low - 1 == pytest.approx(4.9e-4, rel=0.1)


def test_prediction_scales_with_capacitance(nominal_shift):
    higher = measure.predict_selftest_shift(3.3, 1, cscale=1.2)
    assert higher / nominal_shift == pytest.approx(1.2, rel=0.03)


def test_prediction_does_not_depend_on_the_step_count(nominal_shift):
    finer = measure.predict_selftest_shift(3.3, 1, steps_per_half=800, frames=40)
    assert finer == pytest.approx(nominal_shift, rel=1e-6)


def test_prediction_takes_x_at_the_end_of_sample():
    # DR2: x falls by 8% across SAMPLE and the bridge reads the end
    drift = CASES["selftest"]["sample_drift"]
    sensor = measure.Sensor(stiffness=drift["stiffness"])
    start, end = measure.selftest_sample_window(drift["vdd"], 1, sensor=sensor)
    assert (start - end) / end == pytest.approx(0.08, abs=0.005)
    predicted = measure.predict_selftest_shift(drift["vdd"], 1, sensor=sensor)
    assert predicted == pytest.approx(end, rel=1e-9)


def test_half_force_duty_fails_the_window(nominal_shift):
    # DR2: a frame with half the FORCE halves must not pass against the nominal prediction
    weak = measure.predict_selftest_shift(3.3, 1, force_halves=7)
    figures = measure.selftest_figures(waves.selftest_record(weak), 3.3, 1)
    assert figures["error_pct"] > 15


def test_selftest_figures(nominal_shift):
    case = CASES["selftest"]
    figures = measure.selftest_figures(waves.selftest_record(nominal_shift), 3.3, 1)
    assert figures["predicted_mv"] == pytest.approx(1e3 * nominal_shift, rel=1e-9)

    # the limit of the frames, with no (1 - a)^n left
    assert figures["shift_mv"] == pytest.approx(1e3 * nominal_shift, rel=1e-6)
    left = (1 - case["coefficient"]) ** 6
    assert figures["shift_read_mv"] == pytest.approx(1e3 * nominal_shift * (1 - left), rel=1e-6)
    assert figures["ratio"] == pytest.approx(1 - case["coefficient"], abs=1e-9)
    assert figures["baseline_mv"] == pytest.approx(1e3 * case["baseline"], abs=0.01)
    assert figures["error_pct"] < 1e-3
    assert figures["v1_max_v"] == pytest.approx(case["v1_peak"])


@pytest.mark.parametrize("pol", [0, 1])
def test_selftest_polarity(nominal_shift, pol):
    sign = 1 if pol == 1 else -1
    right = measure.selftest_figures(waves.selftest_record(sign * nominal_shift), 3.3, pol)
    wrong = measure.selftest_figures(waves.selftest_record(-sign * nominal_shift), 3.3, pol)
    assert right["error_pct"] < 1e-3
    assert wrong["error_pct"] == pytest.approx(200, abs=1e-3)


def test_selftest_needs_seven_frames(nominal_shift):
    measure.selftest_figures(waves.selftest_record(nominal_shift, frames=7), 3.3, 1)
    with pytest.raises(MeasureError, match="6 test frames read, 7 needed"):
        measure.selftest_figures(waves.selftest_record(nominal_shift, frames=6), 3.3, 1)


def test_selftest_rejects_a_frozen_output(nominal_shift):
    case = CASES["selftest"]
    levels = [0.6] * (case["cycles_before"] + 8 * case["frames"])
    with pytest.raises(MeasureError, match="did not update"):
        measure.selftest_figures(waves.selftest_record(0.0, levels=levels), 3.3, 1)


def test_selftest_rejects_a_loop_that_hardly_moves():
    with pytest.raises(MeasureError, match="did not update"):
        measure.selftest_figures(waves.selftest_record(0.0015), 3.3, 1)


@pytest.mark.parametrize("overshoot, worst", [((0.3, 0.1), 0.3), ((0.1, 0.3), 0.3),
                                              ((-0.2, -0.2), 0.0)])
def test_electrode_overshoot_takes_the_worst(nominal_shift, overshoot, worst):
    columns = waves.selftest_record(nominal_shift, overshoot=overshoot)
    figures = measure.selftest_figures(columns, 3.3, 1)
    assert figures["electrode_overshoot_v"] == pytest.approx(worst, abs=1e-9)


@pytest.mark.parametrize("pm_force", [[0.0199, 0.0052, 0.0311, 0.004, 0.002, 0.001, 0.0],
                                      [0.0, 0.001, 0.002, 0.004, 0.0311, 0.0052, 0.0199],
                                      [0.0052, -0.0311, 0.0199, 0.0, 0.0, 0.0, 0.0]])
def test_pm_in_force_takes_the_worst_frame(nominal_shift, pm_force):
    columns = waves.selftest_record(nominal_shift, pm_force=pm_force)
    figures = measure.selftest_figures(columns, 3.3, 1)
    assert figures["pm_force_mv"] == pytest.approx(31.1, abs=1e-9)


def test_pm_in_force_is_read_before_the_precharge(nominal_shift):
    # PM leaves VSS for VCM once FORCE ends, which a read in HOLD would take instead
    figures = measure.selftest_figures(waves.selftest_record(nominal_shift), 3.3, 1)
    assert figures["pm_force_mv"] == pytest.approx(1e3 * CASES["selftest"]["pm_force"], abs=1e-9)


def test_selftest_charge_dump_shows(nominal_shift):
    # DR3: a 0.67 V jump at the HOLD after FORCE, decaying with 1 us
    jump = CASES["selftest"]["jump"]
    clean = measure.selftest_figures(waves.selftest_record(nominal_shift), 3.3, 1)
    dumped = measure.selftest_figures(
        waves.selftest_record(nominal_shift, jump=jump["height"]), 3.3, 1)
    assert clean["vout_peak_mv"] < 12
    # the first sample after the edge is EDGE/2 into HOLD
    first_sample = jump["height"] * math.exp(-waves.EDGE / 2 / jump["tau"])
    assert dumped["vout_peak_mv"] == pytest.approx(1e3 * first_sample, abs=2)
    frame_area = 1e3 * jump["height"] * jump["tau"] / (8 * waves.PERIOD)
    assert dumped["frame_mean_diff_mv"] - clean["frame_mean_diff_mv"] == pytest.approx(
        frame_area, abs=0.05)
    assert dumped["shift_mv"] == pytest.approx(clean["shift_mv"], abs=0.01)


def test_selftest_reference_sag_is_not_an_output_excursion(nominal_shift):
    # VCM sags 0.45 V at each precharge while VOUT holds still: Vm moves, VOUT does not
    case = CASES["selftest"]
    columns = waves.selftest_record(nominal_shift)
    sag = np.zeros_like(columns["time"])
    for frame in range(case["frames"]):
        start = waves.hold_start(case["cycles_before"] + 8 * frame + 7)
        sag[(columns["time"] >= start) & (columns["time"] < start + 0.2e-6)] = 0.45
    columns["v(vcm)"] = columns["v(vcm)"] - sag
    figures = measure.selftest_figures(columns, 3.3, 1)
    assert figures["vout_peak_mv"] < 12


def test_selftest_needs_three_cycles_before_test(nominal_shift):
    columns = waves.selftest_record(nominal_shift)
    late = columns["time"] >= waves.hold_start(CASES["selftest"]["cycles_before"] - 2)
    trimmed = {name: values[late] for name, values in columns.items()}
    with pytest.raises(MeasureError, match="2 held values before TEST"):
        measure.selftest_figures(trimmed, 3.3, 1)


def test_selftest_rejects_bad_polarity():
    with pytest.raises(MeasureError):
        measure.predict_selftest_shift(3.3, 2)


# start-up

def test_startup_figures():
    case = CASES["startup"]
    ramp_end = 1e-6 * case["ramp_us"]
    figures = measure.startup_figures(waves.startup_record(), ramp_end)

    # 1.9 V of error falls below 2.5 mV after 24 updates (0.75^24 = 1.0e-3)
    settled = waves.read_time(case["start_cycle"] + 24)
    assert figures["settle_ms"] == pytest.approx(1e3 * (settled - ramp_end), abs=1e-6)
    assert figures["reference_ms"] == pytest.approx(1e3 * case["vres_tau"] * math.log(10),
                                                    abs=2e-4)
    assert figures["reference_mv"] == pytest.approx(1e3 * case["vres_final"], rel=1e-9)
    assert figures["final_mv"] == pytest.approx(250, abs=0.01)
    assert figures["vm_error_mv"] == pytest.approx(-0.2, abs=0.01)
    assert figures["lowest_mv"] == pytest.approx(-1650, abs=0.01)


def test_startup_final_value_is_the_limit():
    # cut at 32 cycles, 0.6 mV of the travel is still left at the last read
    levels = waves.startup_levels(CASES["startup"])[:32]
    figures = measure.startup_figures(waves.startup_record(levels=levels), 10e-6)
    left = 1.9 * 0.75 ** 28
    assert figures["final_mv"] == pytest.approx(250, abs=1e-4)
    assert figures["held_mv"] == pytest.approx(1e3 * (0.25 - left * (1 + 0.75 ** -1 + 0.75 ** -2
                                                                   + 0.75 ** -3 + 0.75 ** -4) / 5),
                                               abs=1e-4)
    assert figures["ratio"] == pytest.approx(0.75, abs=1e-6)


def test_startup_leaves_the_clipped_travel_out():
    # 100 mV a cycle for 15 cycles, until the error is small enough for the loop's own rate
    case = CASES["startup"]
    levels = [case["start_level"]] * case["start_cycle"] + waves.converging_levels(
        case["start_level"], case["final"], case["coefficient"], 46 - case["start_cycle"], 0.1)
    figures = measure.startup_figures(waves.startup_record(levels=levels), 10e-6)
    assert figures["final_mv"] == pytest.approx(250, abs=1e-4)


def test_startup_rejects_a_record_still_clipping():
    case = CASES["startup"]
    levels = [case["start_level"]] * case["start_cycle"] + waves.converging_levels(
        case["start_level"], case["final"], case["coefficient"], 40 - case["start_cycle"], 0.06)
    levels[-8:] = [0.2502 + 1e-3 * (k - 8) for k in range(8)]
    with pytest.raises(MeasureError, match="does not settle"):
        measure.startup_figures(waves.startup_record(levels=levels), 10e-6)


def test_startup_rejects_a_frozen_output():
    # Vm frozen at +600 mV with the sensor at x = 0.25
    levels = [0.6] * CASES["startup"]["cycles"]
    with pytest.raises(MeasureError, match="x\\*Vo"):
        measure.startup_figures(waves.startup_record(levels=levels), 10e-6)


def test_startup_rejects_a_loop_that_starts_at_its_answer():
    levels = [0.2502] * CASES["startup"]["cycles"]
    with pytest.raises(MeasureError, match="did not update"):
        measure.startup_figures(waves.startup_record(levels=levels), 10e-6)


@pytest.mark.parametrize("position", [0.2445, 0.2555])
def test_startup_compares_with_the_sensor_position(position):
    columns = waves.startup_record(position=np.full_like(waves.startup_record()["time"],
                                                         position))
    with pytest.raises(MeasureError, match="from x\\*Vo"):
        measure.startup_figures(columns, 10e-6)


def test_startup_rejects_a_small_final_value():
    levels = [0.02] * CASES["startup"]["cycles"]
    with pytest.raises(MeasureError, match="too small"):
        measure.startup_figures(waves.startup_record(levels=levels), 10e-6)


def test_startup_rejects_a_record_that_never_settles():
    levels = waves.startup_levels(CASES["startup"])
    levels[-12:] = [0.2502 + 0.004 * (-1) ** k for k in range(12)]
    with pytest.raises(MeasureError, match="does not settle"):
        measure.startup_figures(waves.startup_record(levels=levels), 10e-6)


def test_startup_rejects_a_dead_reference():
    columns = waves.startup_record()
    columns["v(vres)"] = np.full_like(columns["time"], 1e-6)
    with pytest.raises(MeasureError, match="reference"):
        measure.startup_figures(columns, 10e-6)


@pytest.mark.parametrize("scale", [0.85, 1.15])
def test_startup_rejects_a_reference_off_its_running_value(scale):
    columns = waves.startup_record()
    columns["v(vres)"] = columns["v(vres)"] * scale
    with pytest.raises(MeasureError, match="reference"):
        measure.startup_figures(columns, 10e-6)


def test_startup_rejects_a_reference_that_never_settles():
    columns = waves.startup_record()
    columns["v(vres)"] = 0.0535 + 0.01 * np.sin(2 * np.pi * columns["time"] / 100e-6)
    with pytest.raises(MeasureError, match="reference"):
        measure.startup_figures(columns, 10e-6)


def test_startup_rejects_a_copy_that_does_not_run():
    columns = waves.startup_record()
    columns["v(vres_running)"] = np.full_like(columns["time"], 3e-8)
    columns["v(vres)"] = np.full_like(columns["time"], 3e-8)
    with pytest.raises(MeasureError, match="not running"):
        measure.startup_figures(columns, 10e-6)


# bias start-up

def test_bias_start_figures():
    case = CASES["bias_start"]
    figures = measure.bias_start_figures(waves.bias_start_record())
    enter = case["tau"] * math.log(10)
    # a 0.1 us grid
    assert figures["start_us"] == pytest.approx(1e6 * (case["start_delay"] + enter), abs=0.15)
    assert figures["restart_us"] == pytest.approx(1e6 * (case["restart_delay"] + enter), abs=0.15)
    assert figures["reference_mv"] == pytest.approx(53.5, rel=1e-9)
    assert figures["dip_low_pct"] < 1


@pytest.mark.parametrize("start_delay, restart_delay", [(20e-6, 3e-6), (3e-6, 20e-6)])
def test_bias_start_and_restart_are_told_apart(start_delay, restart_delay):
    figures = measure.bias_start_figures(
        waves.bias_start_record(start_delay=start_delay, restart_delay=restart_delay))
    enter = 1e6 * CASES["bias_start"]["tau"] * math.log(10)
    assert figures["start_us"] == pytest.approx(1e6 * start_delay + enter, abs=0.15)
    assert figures["restart_us"] == pytest.approx(1e6 * restart_delay + enter, abs=0.15)


def test_bias_start_rejects_a_dead_reference():
    columns = waves.bias_start_record()
    columns["v(vres)"] = np.full_like(columns["time"], 1e-6)
    with pytest.raises(MeasureError, match="does not start"):
        measure.bias_start_figures(columns)


def test_bias_start_rejects_a_reference_that_stays_off_after_the_dip():
    columns = waves.bias_start_record(restart_delay=1.0)
    with pytest.raises(MeasureError, match="run again"):
        measure.bias_start_figures(columns)


def test_bias_start_rejects_a_run_that_starts_running():
    columns = waves.bias_start_record(start_delay=-1e-3)
    with pytest.raises(MeasureError, match="not off"):
        measure.bias_start_figures(columns)


def test_bias_start_rejects_a_copy_that_does_not_run():
    columns = waves.bias_start_record(running=None)
    columns["v(vres_running)"] = np.full_like(columns["time"], 3e-8)
    with pytest.raises(MeasureError, match="not running"):
        measure.bias_start_figures(columns)


def test_bias_start_needs_a_dip():
    columns = waves.bias_start_record()
    columns["v(vdd)"] = np.full_like(columns["time"], 3.3)
    with pytest.raises(MeasureError, match="never dips"):
        measure.bias_start_figures(columns)


# command line

@pytest.fixture
def run_folder(tmp_path, nominal_shift):
    case = CASES["loop"]
    waves.write(tmp_path / "loop.dat", waves.swapped_loop_record(case["pos"], case["neg"]),
                bare_names=("vcm",))
    waves.write(tmp_path / "offset.dat", waves.offset_record(-0.0032))
    waves.write(tmp_path / "settling.dat", waves.settling_record())
    waves.write(tmp_path / "selftest.dat", waves.selftest_record(nominal_shift))
    waves.write(tmp_path / "startup.dat", waves.startup_record())
    waves.write(tmp_path / "bias_start.dat", waves.bias_start_record(), bare_names=("vres",))
    return tmp_path


def figures_of(text):
    figures = {}
    for line in text.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


def test_cli_loop(run_folder, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(run_folder))
    assert measure.main(["loop"]) == 0
    figures = figures_of(capsys.readouterr().out)
    assert figures["gain"] == pytest.approx(1.0004, abs=2e-4)
    assert figures["vm_error_mv"] == pytest.approx(0.3, abs=0.05)


def test_cli_benches(run_folder, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    monkeypatch.setenv("SIGNOFF_POL", "1")
    monkeypatch.setenv("SIGNOFF_RAMP_US", "10")
    expected = {"offset": "vm_abs_mv", "settling": "cycles", "selftest": "error_pct",
                "startup": "settle_ms", "bias_start": "restart_us"}
    for bench, name in expected.items():
        assert measure.main([bench, "--dir", str(run_folder)]) == 0
        assert name in figures_of(capsys.readouterr().out)


@pytest.mark.parametrize("variable, value", [
    ("SIGNOFF_VDD", None), ("SIGNOFF_VDD", "3.3V"), ("SIGNOFF_POL", None),
    ("SIGNOFF_POL", "high"), ("SIGNOFF_POL", "0.5"),
])
def test_cli_selftest_environment(run_folder, capsys, monkeypatch, variable, value):
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    monkeypatch.setenv("SIGNOFF_POL", "1")
    if value is None:
        monkeypatch.delenv(variable)
    else:
        monkeypatch.setenv(variable, value)
    assert measure.main(["selftest", "--dir", str(run_folder)]) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert variable in captured.err


def test_cli_selftest_needs_pm(run_folder, capsys, monkeypatch, nominal_shift):
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    monkeypatch.setenv("SIGNOFF_POL", "1")
    columns = waves.selftest_record(nominal_shift)
    del columns["v(pm)"]
    waves.write(run_folder / "selftest.dat", columns)
    assert measure.main(["selftest", "--dir", str(run_folder)]) != 0
    assert "v(pm)" in capsys.readouterr().err


def test_cli_without_a_folder(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert measure.main(["offset"]) != 0
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_module_entry_point_fails_on_a_missing_record(tmp_path):
    done = subprocess.run([sys.executable, "-m", "watcap.measure", "loop", "--dir", str(tmp_path)],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0
    assert "loop.dat: file not found" in done.stderr
    assert done.stdout == ""
