import numpy as np
import pytest

from watcap import tester
from watcap.measure import MeasureError

SHIFT = -17.27e-3
REST = 0.1


def polarity_record(shift=SHIFT, a=0.25, rest=REST, frames=28):
    """Reads at rest and in the last HOLD of each test frame; frame j carries j updates."""
    reads = rest + shift * (1 - (1 - a) ** np.arange(frames))
    return np.full(4, rest), reads


def expected_shift(shift=SHIFT, a=0.25):
    return shift * (1 - np.mean((1 - a) ** np.arange(24, 28)))


# the procedure's arithmetic

def test_shift_of_a_known_record():
    rest, frames = polarity_record()
    assert tester.procedure_shift(rest, frames) == pytest.approx(expected_shift(), rel=1e-12)
    # the wait leaves about 0.1% of the shift at a = 0.25
    assert tester.procedure_shift(rest, frames) == pytest.approx(SHIFT, rel=2e-3)
    assert tester.within_window(tester.procedure_shift(rest, frames), SHIFT, 15)


def test_shift_takes_the_mean_of_the_reads():
    rest, frames = polarity_record()
    frames = frames.copy()
    frames[24:28] += np.array([4e-4, -4e-4, 2e-4, -2e-4])
    rest = rest + np.array([1e-4, -1e-4, 3e-4, -3e-4])
    assert tester.procedure_shift(rest, frames) == pytest.approx(expected_shift(), rel=1e-12)


@pytest.mark.parametrize("shift", [2 * SHIFT, 0.5 * SHIFT, -SHIFT, 0.0])
def test_factor_of_two_swapped_polarity_and_dead_part_fail(shift):
    rest, frames = polarity_record(shift=shift)
    assert not tester.within_window(tester.procedure_shift(rest, frames), SHIFT, 15)


@pytest.mark.parametrize("scale, inside", [(1.14, True), (1.16, False), (0.86, True), (0.84, False)])
def test_window_edges_in_both_directions(scale, inside):
    assert bool(tester.within_window(scale * SHIFT, SHIFT, 15)) is inside
    assert bool(tester.within_window(-scale * SHIFT, -SHIFT, 15)) is inside


def test_missing_or_garbled_reads_are_refused():
    rest, frames = polarity_record()
    with pytest.raises(MeasureError, match="reads at rest"):
        tester.procedure_shift(rest[:3], frames)
    with pytest.raises(MeasureError, match="frames read"):
        tester.procedure_shift(rest, frames[:27])
    frames = frames.copy()
    frames[25] = np.nan
    with pytest.raises(MeasureError, match="finite"):
        tester.procedure_shift(rest, frames)


def test_zero_prediction_is_refused():
    with pytest.raises(MeasureError):
        tester.within_window(1e-3, 0.0, 15)


def test_earlier_fit_recovers_a_noiseless_limit():
    _, frames = polarity_record()
    assert tester.fitted_shift(frames) == pytest.approx(SHIFT, rel=1e-9)
    _, frames = polarity_record(a=0.2)
    assert tester.fitted_shift(frames) == pytest.approx(SHIFT, rel=1e-9)


def test_spread_of_known_shifts():
    shifts = SHIFT * np.array([0.98, 1.02, 0.98, 1.02, 1.2])
    found = tester.spread(shifts, SHIFT, 15)
    assert found.mean == pytest.approx(SHIFT * 1.04)
    assert found.sigma_pct == pytest.approx(100 * np.std(shifts, ddof=1) / abs(found.mean))
    assert list(found.outside) == [False, False, False, False, True]


def test_procedure_time():
    # 32 periods at rest, 4 reads and 28 frames of 8 periods, twice
    assert tester.procedure_periods() == 2 * (32 + 4 + 224)
    assert 1e3 * tester.procedure_periods() * 31.25e-6 == pytest.approx(16.25)


def test_window_from_the_limits(tmp_path):
    assert tester.window_pct() == 15
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "gain"\nmax = 1.01\n')
    with pytest.raises(MeasureError, match="selftest"):
        tester.window_pct(limits)
    limits.write_text("[[spec]\n")
    with pytest.raises(MeasureError):
        tester.window_pct(limits)


# the testbench's output

GOOD = "\n".join(["rest 0 0 0 0.1", "rest 0 0 1 0.1", "frame 0 0 0 0.1", "frame 0 0 1 0.09",
                  "rest 0 1 0 0.1", "rest 0 1 1 0.1", "frame 0 1 0 0.1", "frame 0 1 1 0.11",
                  "done"]) + "\n"


def test_testbench_output_is_read():
    record = tester.tester_reads(GOOD, parts=1, reads=2, frames=2)
    assert record.rest.shape == (1, 2, 2)
    assert record.frames[0, 1, 1] == pytest.approx(0.11)


@pytest.mark.parametrize("damage", [
    lambda text: text.replace("done\n", ""),
    lambda text: text.replace("frame 0 1 1 0.11\n", ""),
    lambda text: text.replace("0.09", "0.O9"),
    lambda text: text.replace("rest 0 1 1 0.1", "rest 0 1 1"),
    lambda text: text.replace("rest 0 1 1 0.1", "rest 3 1 1 0.1"),
])
def test_damaged_testbench_output_is_refused(damage):
    with pytest.raises(MeasureError):
        tester.tester_reads(damage(GOOD), parts=1, reads=2, frames=2)


# runs of the loop model in Icarus

def test_noiseless_run_reads_the_model_shift(tmp_path):
    record = tester.run_tester(tmp_path, 0.25, -SHIFT, parts=2, seed=1, read_noise=0.0,
                               update_noise=0.0)
    # the read of frame 0 comes before the first update of the test mode
    assert record.frames[0, 0, 0] == pytest.approx(record.rest[0, 0, -1], abs=1e-15)
    shifts = tester.procedure_shift(record.rest, record.frames)
    assert shifts[0, 0] == pytest.approx(expected_shift(), rel=1e-9)
    # later polarities start from the microvolt left of the one before
    assert shifts[0, 1] == pytest.approx(-expected_shift(), rel=2e-4)
    assert shifts[1, 0] == pytest.approx(expected_shift(), rel=2e-4)


def test_seeded_runs_repeat(tmp_path):
    first = tester.run_tester(tmp_path / "first", 0.25, -SHIFT, parts=3, seed=5)
    second = tester.run_tester(tmp_path / "second", 0.25, -SHIFT, parts=3, seed=5)
    other = tester.run_tester(tmp_path / "other", 0.25, -SHIFT, parts=3, seed=6)
    assert np.array_equal(first.frames, second.frames)
    assert not np.array_equal(first.frames, other.frames)


def test_read_noise_has_its_size(tmp_path):
    record = tester.run_tester(tmp_path, 0.25, -SHIFT, parts=300, seed=3, read_noise=100e-6,
                               update_noise=0.0)
    rest = record.rest - record.rest.mean(axis=-1, keepdims=True)
    assert np.std(rest) * np.sqrt(4 / 3) == pytest.approx(100e-6, rel=0.06)


def test_loop_noise_has_its_size(tmp_path):
    record = tester.run_tester(tmp_path, 0.25, -SHIFT, parts=300, seed=4, read_noise=0.0,
                               update_noise=100e-6)
    # held values at rest: 100 uV a update through 1 / sqrt(1 - 0.75^2)
    rest = record.rest[:, :, 0]
    assert np.std(rest) == pytest.approx(100e-6 / np.sqrt(1 - 0.75 ** 2), rel=0.1)
    # one update apart, the held values differ by the noise of one update and the loop's step
    step = record.rest[:, :, 1] - 0.75 * record.rest[:, :, 0]
    assert np.std(step) == pytest.approx(100e-6, rel=0.06)


def test_frozen_record_fails_the_bench(tmp_path, monkeypatch):
    def frozen(folder, a, shift, parts, seed, **kwargs):
        return tester.Record(np.zeros((parts, 2, 4)), np.zeros((parts, 2, 28)))

    monkeypatch.setattr(tester, "run_tester", frozen)
    with pytest.raises(MeasureError, match="does not follow the test mode"):
        tester.run_bench(tmp_path)
