import numpy as np
import pytest

from measure import adc, correction, model_blocks
from measure.data import MeasureError

LSB = 0.0125


def ramps(slow=25e6, fast=100e6, peak=0.3, hold=2e-9, start=3e-9):
    """Input of the two-slope block run on the model's grid."""
    corners = [0, start]
    levels = [-0.005, -0.005]
    for slope, target in ((slow, peak), (slow, -peak), (fast, peak), (fast, -peak)):
        corners.append(corners[-1] + abs(target - levels[-1]) / slope)
        levels.append(target)
        corners.append(corners[-1] + hold)
        levels.append(target)
    grid = np.arange(0, corners[-1], model_blocks.GRID)
    return grid, np.interp(grid, corners, levels)


def fine_transfer(vd):
    """A fold that crosses zero every 16 LSB, like a fine comparator."""
    return 0.1 * np.sin(np.pi * (vd / LSB + 32 - 8) / 16)


def test_pole_lags_a_ramp_by_its_time_constant():
    t = np.arange(0, 20e-9, model_blocks.GRID)
    y = model_blocks.pole(1e8 * t, 400e-12)
    lag = t[-1] - y[-1] / 1e8
    assert lag == pytest.approx(400e-12, rel=1e-3)
    assert np.allclose(model_blocks.pole(np.full(50, 0.7), 400e-12), 0.7)


@pytest.mark.parametrize("tau, delay", [(400e-12, 150e-12), (150e-12, 400e-12)])
def test_fit_finds_pole_and_delay(tau, delay):
    grid, vd = ramps()
    levels = np.array([-0.2, 0.0, 0.2]) + 8 * LSB
    shifted = np.interp(grid - delay, grid, vd)
    measured = model_blocks.delays_of(grid, vd, model_blocks.pole(fine_transfer(shifted), tau), levels)
    found_tau, found_delay, residuals = model_blocks.fit(grid, vd, fine_transfer(vd), levels, measured)
    assert found_tau == pytest.approx(tau, abs=5e-12)
    assert found_delay == pytest.approx(delay, abs=5e-12)
    assert np.max(np.abs(residuals)) < 5e-12


def test_fit_without_slope_dependence_has_no_pole():
    grid, vd = ramps()
    levels = np.array([-0.2, 0.0, 0.2]) + 8 * LSB
    shifted = np.interp(grid - 130e-12, grid, vd)
    measured = model_blocks.delays_of(grid, vd, fine_transfer(shifted), levels)
    found_tau, found_delay, residuals = model_blocks.fit(grid, vd, fine_transfer(vd), levels, measured)
    assert found_tau == 0
    assert found_delay == pytest.approx(130e-12, abs=5e-12)
    assert np.max(np.abs(residuals)) < 5e-12


def test_crossing_extras_split_threshold_and_direction():
    grid, vd = ramps()
    levels = np.array([-0.1, 0.1])
    later = np.interp(grid - 100e-12, grid, vd)
    times, _, slopes = model_blocks.delays_of(grid, vd, fine_transfer(later), levels)
    rising = np.interp(times, grid, np.gradient(vd, grid)) > 0
    high = np.interp(times, grid, vd) > 0
    residuals = np.where(high, 10e-12, -10e-12) + np.where(rising, 3e-12, 0.0)
    rows = model_blocks.crossing_extras(levels, times, residuals, slopes, grid, vd)
    assert rows[0] == pytest.approx((-0.1, -7e-12, -10e-12))
    assert rows[1] == pytest.approx((0.1, 13e-12, 10e-12))


def test_fit_needs_both_slopes():
    grid, vd = ramps()
    levels = np.array([8 * LSB])
    measured = model_blocks.delays_of(grid, vd, model_blocks.pole(fine_transfer(vd), 300e-12), levels)
    times, delays, slopes = measured
    slow_only = (times[slopes < 5e7], delays[slopes < 5e7], slopes[slopes < 5e7])
    with pytest.raises(MeasureError):
        model_blocks.fit(grid, vd, fine_transfer(vd), levels, slow_only)


def quantized(samples=1024, cycles=17, amplitude=0.396):
    n = np.arange(samples)
    return adc.ideal_code(amplitude * np.sin(2 * np.pi * cycles * n / samples + 0.1))


def records_with(errors_at):
    """Sweep records from 0 to 3 periods with `errors_at` {delay: (corrected bump, uncorrected bump)}."""
    records = {}
    for delay in np.round(np.arange(0, 3.01, 0.1), 4):
        corrected, uncorrected = quantized(), quantized()
        bump_c, bump_u = errors_at.get(delay, (0, 0))
        corrected[100:110] += bump_c
        uncorrected[100:400] += bump_u
        records[float(delay)] = {"corrected": corrected, "uncorrected": uncorrected, "flagged": 0}
    return records


def test_sweep_figures_pick_the_worst_delay_up_to_2p3():
    small = records_with({1.0: (1, 0), 2.0: (3, 0), 2.3: (0, 16), 2.8: (10, 0)})
    _, figures = correction.sweep_figures(small)
    _, reverse = correction.sweep_figures(records_with({1.0: (3, 0), 2.0: (1, 0), 2.3: (0, 16), 2.8: (10, 0)}))
    assert figures["sndr_change_db"] == pytest.approx(reverse["sndr_change_db"])
    zero = adc.sndr_db(quantized())
    bumped = quantized()
    bumped[100:110] += 3
    assert figures["sndr_change_db"] == pytest.approx(zero - adc.sndr_db(bumped))
    assert figures["uncorrected_loss_db"] > 10
    assert figures["first_fall_periods"] == pytest.approx(2.0)
    assert figures["bound_periods"] == pytest.approx(2.396, abs=1e-3)


def test_sweep_must_reach_2p3():
    short = {delay: entry for delay, entry in records_with({}).items() if delay < 2.0}
    with pytest.raises(MeasureError):
        correction.sweep_figures(short)


def test_codes_file_must_be_whole(tmp_path):
    good = tmp_path / "good.codes"
    good.write_text("corrected 0.0000 2 1 2 3\nuncorrected 0.0000 0 1 2 4\n")
    records = model_blocks.read_codes(good, 3, 1)
    assert list(records[0.0]["uncorrected"]) == [1, 2, 4]
    assert records[0.0]["flagged"] == 2
    for text in ("corrected 0.0000 0 1 2\nuncorrected 0.0000 0 1 2 4\n", "corrected 0.0000 0 1 2 x\nuncorrected 0.0000 0 1 2 4\n",
                 "corrected 0.0000 0 1 2 3\n", "corrected 0.0000 0 1 2 64\nuncorrected 0.0000 0 1 2 4\n"):
        bad = tmp_path / "bad.codes"
        bad.write_text(text)
        with pytest.raises(MeasureError):
            model_blocks.read_codes(bad, 3, 1)


def latch_table(path, instant=70e-12, spacing=8e-12, order=1):
    """Latch run of 21 latches whose inputs cross zero `spacing` apart around the third edge."""
    t = np.arange(0, 13.5e-9, 2e-12)
    columns = {"time": t, "v(clk)": np.where(t % 2.5e-9 < 1.25e-9, 1.2, 0.0)}
    for bit in range(21):
        crossing = 10e-9 + ((bit - 6) if order > 0 else (14 - bit)) * spacing
        ramp = np.clip((t - crossing) / 100e-12, -1, 1) * 0.01
        columns[f"v(inp{bit})"] = 1.0 + ramp
        columns[f"v(inn{bit})"] = 1.0 - ramp
        columns[f"v(d{bit})"] = np.where(t > 10.1e-9, 1.2 if crossing < 10e-9 + instant else 0.0, 0.0)
    names = list(columns)
    rows = ["  ".join(names)] + ["  ".join(f"{columns[name][i]:.6e}" for name in names) for i in range(len(t))]
    path.mkdir(exist_ok=True)
    (path / "latch.txt").write_text("\n".join(rows) + "\n")


@pytest.mark.parametrize("order", [1, -1])
def test_latch_aperture_is_the_instant_between_decisions(tmp_path, order):
    latch_table(tmp_path, instant=70e-12, order=order)
    assert model_blocks.latch_aperture(tmp_path) == pytest.approx(68e-12, abs=1e-12)
    latch_table(tmp_path, instant=20e-12, order=order)
    assert model_blocks.latch_aperture(tmp_path) == pytest.approx(20e-12, abs=1e-12)


def test_latch_aperture_needs_one_change(tmp_path):
    latch_table(tmp_path, instant=500e-12)
    with pytest.raises(MeasureError):
        model_blocks.latch_aperture(tmp_path)


def test_level_next_to_the_peak_is_left_out():
    # the input stops 3 mV past the second level, where this signal does not cross
    grid, vd = ramps()
    signal = np.interp(grid - 100e-12, grid, vd) - 0.1
    times, delays, _ = model_blocks.delays_of(grid, vd, signal, [0.1, 0.297])
    assert len(times) > 0
    assert np.all(np.abs(np.interp(times, grid, vd) - 0.1) < 1e-3)
    assert delays == pytest.approx(100e-12, abs=5e-12)


def test_spread_within_the_scatter_needs_no_pole():
    grid, vd = ramps()
    levels = np.array([-0.2, 0.0, 0.2]) + 8 * LSB
    shifted = np.interp(grid - 130e-12, grid, vd)
    times, delays, slopes = model_blocks.delays_of(grid, vd, fine_transfer(shifted), levels)
    # slow delays scattered by 15 ps about a mean 3 ps above the fast ones
    slow = slopes < model_blocks.FAST_SLOPE
    noisy = delays.copy()
    noisy[slow] += 3e-12 + 15e-12 * np.linspace(-1.0, 1.0, slow.sum())
    tau, _, _ = model_blocks.fit(grid, vd, fine_transfer(vd), levels, (times, noisy, slopes))
    assert tau == 0
