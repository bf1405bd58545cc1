"""Block runs at the corner that give the converter model its parameters, and the model's runs."""

import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.signal import lfilter

from . import encoder, signals, spice, static
from .adc import LSB
from .data import MeasureError, joined_sweeps, read_table

DC_TEMPLATE = spice.ROOT / "benches/thresholds.sp"
SLOPES_TEMPLATE = spice.ROOT / "benches/model_slopes.sp"
LATCH_TEMPLATE = spice.ROOT / "benches/model_latch.sp"
LATCH_EDGE = 10e-9
LATCH_READ = 12.3e-9
MODEL_SOURCES = ["rtl/correction.sv", "model/converter_model.sv"]
FAST_SLOPE = 50e6
# the slow ramp of the slopes deck, 25 mV/ns
SLOW_SLOPE = 25e6
RAMP_START = 3.2e-9
GRID = 5e-12
SPREAD_RESOLUTION = 1e-12
LONGEST_POLE = 2e-9
IN_RANGE = 0.405
STEADY = 1e-9


@dataclass
class Parameters:
    inputs: np.ndarray
    transfers: list
    poles: np.ndarray
    delays: np.ndarray
    crossings: list
    noise_volts: float
    coarse_to_fine: float
    aperture: float


def start(folder, header, netlist):
    """Start the DC sweep, the two-slope transient and the latch run side by side."""
    return [
        spice.start(folder, "blocks_dc", spice.deck(DC_TEMPLATE, header, netlist), shared=True),
        spice.start(folder, "blocks_slopes", spice.deck(SLOPES_TEMPLATE, header, netlist), shared=True),
        spice.start(folder, "blocks_latch", spice.deck(LATCH_TEMPLATE, header, netlist), shared=True),
    ]


def prepare(folder, header, netlist):
    """Block runs, the model's build and its known-answer checks: (built, failures, parameters, parameter file)."""
    runs = start(folder, header, netlist)
    built = build(folder)
    failures = known_answers(folder, built)
    parameters = finish(runs)
    parameter_file = Path(folder) / "model.params"
    write(parameters, parameter_file)
    return built, failures, parameters, parameter_file


def finish(runs):
    """Wait for the block runs and read the model's parameters from them; a failed run is an error."""
    logs = [spice.finish(process, run) for process, run in runs]
    spice.check_operating_points(logs[0])
    (_, dc_run), (_, slopes_run), (_, latch_run) = runs
    return parameters(dc_run, slopes_run, latch_run)


# pole with a first-order hold
# y[n+1] = a y[n] + b0 u[n+1] + b1 u[n] is the exact step for an input that is linear between
# samples, and the filter starts at rest on the first input.
def pole(u, tau, step=GRID):
    u = np.asarray(u, dtype=float)
    if tau <= 0:
        return u.copy()
    a = np.exp(-step / tau)
    ratio = tau / step * (1 - a)
    return lfilter([1 - ratio, ratio - a], [1, -a], u, zi=[u[0] * ratio])[0]


def uniform(columns, names):
    """The transient columns on a uniform grid."""
    t = np.array(columns["time"])
    grid = np.arange(t[0], t[-1], GRID)
    return grid, {name: np.interp(grid, t, np.array(columns[name])) for name in names}


def delays_of(grid, vd, signal, levels):
    """Input crossing times, delays and slopes of one comparator signal on a steady ramp.

    A crossing within 1 ns of the start or a turn of the ramps is left out, because there
    the lag depends on how long the input has been moving. A level within 1 ns of the slow
    ramp from the ramps' peak is left out before the search: the input stops just past it,
    so the signal may cross long after or never, and the crossing would be dropped anyway.
    """
    reach = np.max(np.abs(vd)) - SLOW_SLOPE * STEADY
    levels = [level for level in levels if abs(level) < reach]
    times, delays, slopes = signals.crossing_delays(grid, vd, signal, levels, RAMP_START)
    earlier = np.interp(times - STEADY, grid, vd)
    travelled = np.abs(np.interp(times, grid, vd) - earlier)
    steady = np.abs(travelled - slopes * STEADY) < 0.05 * slopes * STEADY
    return times[steady], delays[steady], slopes[steady]


def fit(grid, vd, along, levels, measured):
    """Pole and delay of one comparator from its delays at the two slopes.

    `along` is the comparator's DC transfer evaluated on the ramps. The pole is the one whose
    lag differs between the slow and the fast ramp as the measured delays do, and the delay
    is what is left over. Returns the pole, the delay and what each crossing's delay
    differs from the model's.
    """
    times, delays, slopes = measured
    fast = slopes > FAST_SLOPE
    if not fast.any() or fast.all():
        raise MeasureError("the ramps gave no crossing at one of the slopes")
    target = delays[~fast].mean() - delays[fast].mean()

    def lags(tau):
        # Without a pole the transfer crosses with the input, and a search for the crossing
        # that follows could land on the next one when rounding puts it a hair early.
        if tau == 0:
            return np.zeros(len(times))
        model_times, model_delays, _ = delays_of(grid, vd, pole(along, tau), levels)
        if len(model_times) != len(times) or np.max(np.abs(model_times - times)) > GRID:
            raise MeasureError("the model's crossings do not pair with the measured ones")
        return model_delays

    # a pole so long that a crossing lags past the 1.5 ns window counts as too long
    def spread(tau):
        try:
            lag = lags(tau)
        except MeasureError:
            return np.inf
        return lag[~fast].mean() - lag[fast].mean() - target

    # No slope dependence to explain, so no pole. Below a picosecond the spread is the
    # crossings' interpolation, which no pole can fit, and the search would run to its end.
    # A spread within the scatter of the delays themselves is no slope dependence either.
    if target <= max(SPREAD_RESOLUTION, scatter(delays[~fast], delays[fast])):
        tau = 0.0
    else:
        low, high = 0.0, LONGEST_POLE
        if spread(high) < 0:
            raise MeasureError(f"a slope spread of {target * 1e12:.0f} ps needs a pole longer than {LONGEST_POLE * 1e9:.1f} ns")
        for _ in range(30):
            middle = 0.5 * (low + high)
            low, high = (middle, high) if spread(middle) < 0 else (low, middle)
        tau = 0.5 * (low + high)
    left = delays - lags(tau)
    delay = float(np.mean(left))
    return tau, delay, left - delay


def scatter(first, second):
    """Standard error of the difference between the means of two sets of delays."""
    def share(values):
        return np.var(values, ddof=1) / len(values) if len(values) > 1 else 0.0
    return float(np.sqrt(share(first) + share(second)))


def crossing_extras(levels, times, residuals, slopes, grid, vd):
    """Extra delay of each threshold and direction at the fast slope: (level, rising, falling) rows.

    A threshold that the fast ramp crosses in one direction only near a turn gets no
    extra delay in that direction.
    """
    rising = np.interp(times, grid, np.gradient(vd, grid)) > 0
    nearest = np.argmin(np.abs(np.interp(times, grid, vd)[:, None] - levels[None, :]), axis=1)
    fast = slopes > FAST_SLOPE
    rows = []
    for index, level in enumerate(levels):
        extra = []
        for direction in (True, False):
            picked = fast & (nearest == index) & (rising == direction)
            extra.append(float(residuals[picked].mean()) if picked.any() else 0.0)
        rows.append((float(level), *extra))
    return rows


def latch_aperture(latch_run):
    """When the latches sample, after the start of the clock source's edge.

    Each latch input crosses zero a little later than the one before; the latches whose
    input crossed before the instant decide 1.
    """
    names = [f"v({node}{bit})" for bit in range(encoder.WIDTH) for node in ("inp", "inn", "d")]
    columns = read_table(Path(latch_run) / "latch.txt", ["time", "v(clk)", *names])
    t = np.array(columns["time"])
    half = 0.5 * np.max(columns["v(clk)"])
    found = []
    for bit in range(encoder.WIDTH):
        crossing = signals.crossings(t, np.array(columns[f"v(inp{bit})"]) - np.array(columns[f"v(inn{bit})"]))
        if len(crossing) != 1:
            raise MeasureError(f"the input of latch {bit} crosses zero {len(crossing)} times")
        decided = np.interp(LATCH_READ, t, np.array(columns[f"v(d{bit})"])) > half
        found.append((crossing[0], decided))
    found.sort()
    decisions = [decided for _, decided in found]
    ones = sum(decisions)
    if decisions != [True] * ones + [False] * (len(decisions) - ones) or ones in (0, len(decisions)):
        raise MeasureError("the latch decisions do not change once from 1 to 0 across the input timings")
    return 0.5 * (found[ones - 1][0] + found[ones][0]) - LATCH_EDGE


def parameters(dc_run, slopes_run, latch_run):
    names = [f"v(pre_{side}{bit})" for bit in range(encoder.WIDTH) for side in "pn"]
    columns = joined_sweeps(dc_run, "thresholds", ["vd", *names])
    vd_dc = np.array(columns["vd"])
    transfers = signals.comparator_inputs(columns)
    inputs = np.linspace(vd_dc[0], vd_dc[-1], len(vd_dc))
    if np.max(np.abs(inputs - vd_dc)) > 1e-6:
        raise MeasureError("the DC sweep is not on a uniform grid")
    noise_path = Path(dc_run) / "noise.txt"
    if not noise_path.is_file():
        raise MeasureError(f"no noise result at {noise_path}")
    noise_volts = static.noise_estimate_lsb(vd_dc, transfers[8], noise_path.read_text()) * LSB

    transient_names = ["v(vinp)", "v(vinn)", *[f"v(xadc.pre_{side}{bit})" for bit in range(encoder.WIDTH) for side in "pn"]]
    grid, wave = uniform(read_table(Path(slopes_run) / "slopes.txt", ["time", *transient_names]), transient_names)
    vd = wave["v(vinp)"] - wave["v(vinn)"]

    poles, delays, extras, slow_delays = [], [], [], []
    for bit, signal in enumerate(transfers):
        # thresholds past full scale lie too close to the ramps' turns
        levels = signals.crossings(vd_dc, signal)
        levels = levels[np.abs(levels) <= IN_RANGE]
        if not len(levels):
            # its decision never changes, whatever its pole and delay
            print(f"comparator {bit} never crosses zero within the full scale")
            poles.append(0.0)
            delays.append(0.0)
            extras.append([])
            slow_delays.append(np.nan)
            continue
        measured = delays_of(grid, vd, wave[f"v(xadc.pre_p{bit})"] - wave[f"v(xadc.pre_n{bit})"], levels)
        tau, delay, residuals = fit(grid, vd, np.interp(vd, vd_dc, signal), levels, measured)
        poles.append(tau)
        delays.append(delay)
        times, found, slopes = measured
        extras.append(crossing_extras(levels, times, residuals, slopes, grid, vd))
        slow_delays.append(found[slopes <= FAST_SLOPE].mean())

    # the fine path against QF and IF, which the correction compares it with
    slow_delays = np.array(slow_delays)
    coarse_to_fine = float(np.nanmean(slow_delays[: encoder.FINE]) - np.nanmean(slow_delays[[encoder.QF, encoder.IF]]))
    if not np.isfinite(coarse_to_fine):
        raise MeasureError("the fine comparators or QF and IF never cross, so the coarse-to-fine delay is unknown")
    return Parameters(
        inputs, transfers, np.array(poles), np.array(delays), extras, float(noise_volts), coarse_to_fine, latch_aperture(latch_run)
    )


def write(parameters, path):
    """The parameter file that model/converter_model.sv reads."""
    step = parameters.inputs[1] - parameters.inputs[0]
    lines = [
        f"{encoder.WIDTH} {len(parameters.inputs)} {parameters.inputs[0]:.9g} {step:.9g} "
        f"{parameters.noise_volts:.6g} {parameters.aperture:.6g}"
    ]
    for transfer, tau, delay, extras in zip(parameters.transfers, parameters.poles, parameters.delays, parameters.crossings):
        lines.append(f"{tau:.6g} {delay:.6g} {len(extras)}")
        lines += [f"{level:.6g} {rising:.6g} {falling:.6g}" for level, rising, falling in extras]
        lines.append(" ".join(f"{value:.6g}" for value in transfer))
    Path(path).write_text("\n".join(lines) + "\n")


def build(folder):
    """Compile the model runner and its known-answer testbench into the run folder."""
    built = {}
    for top, source in (("model_run", "model/model_run.sv"), ("tb_converter_model", "model/tb_converter_model.sv")):
        output = Path(folder) / f"{top}.vvp"
        sources = [str(spice.ROOT / name) for name in [*MODEL_SOURCES, source]]
        result = subprocess.run(["iverilog", "-g2012", "-o", str(output), *sources], capture_output=True, text=True)
        if result.returncode != 0:
            raise MeasureError(f"iverilog failed on {top}: {result.stderr.strip()[:400]}")
        built[top] = output
    return built


def known_answers(folder, built):
    """Run the model's known-answer testbench; returns its failure count."""
    result = subprocess.run(["vvp", "-n", str(built["tb_converter_model"])], cwd=folder, capture_output=True, text=True)
    (Path(folder) / "model_check.log").write_text(result.stdout + result.stderr)
    figures = [line for line in result.stdout.splitlines() if line.startswith("model_check_failures = ")]
    if result.returncode != 0 or len(figures) != 1:
        raise MeasureError("the model's known-answer testbench did not finish")
    return int(figures[0].split("=")[1])


def run_model(folder, built, parameter_file, name, samples, cycles, delays=(0.0, 0.1, 1), coarse_offset=0.0, seed=1):
    """Run the model over delays (first, step, count in periods); returns {delay: (corrected, uncorrected, flagged)}."""
    codes = Path(folder) / f"{name}.codes"
    first, step, count = delays
    arguments = [
        "vvp", "-n", str(built["model_run"]),
        f"+parameters={parameter_file}", f"+codes={codes}", f"+samples={samples}", f"+cycles={cycles}",
        f"+delay_first={first}", f"+delay_step={step}", f"+delay_count={count}",
        f"+coarse_offset_ns={coarse_offset * 1e9:.6g}", f"+seed={seed}",
    ]
    result = subprocess.run(arguments, cwd=folder, capture_output=True, text=True)
    (Path(folder) / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not codes.is_file():
        raise MeasureError(f"the model run {name} failed: {result.stderr.strip()[:400]}")
    return read_codes(codes, samples, count)


def read_codes(path, samples, count):
    """Records of the model runner: {delay in periods: {corrected, uncorrected, flagged}}."""
    records = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        fields = line.split()
        if len(fields) != samples + 3 or fields[0] not in ("corrected", "uncorrected"):
            raise MeasureError(f"{path}:{number}: not a record of {samples} codes")
        try:
            delay = round(float(fields[1]), 4)
            flagged = int(fields[2])
            codes = np.array([int(field) for field in fields[3:]])
        except ValueError:
            raise MeasureError(f"{path}:{number}: a field is not a number") from None
        if codes.min() < 0 or codes.max() > 63:
            raise MeasureError(f"{path}:{number}: a code lies outside 0 to 63")
        entry = records.setdefault(delay, {})
        entry[fields[0]] = codes
        if fields[0] == "corrected":
            entry["flagged"] = flagged
    if len(records) != count or any(len(entry) != 3 for entry in records.values()):
        raise MeasureError(f"{path} holds {len(records)} of {count} delays")
    return records


def report(parameters, period=2.5e-9):
    """Print the block figures that the model takes."""
    fine, coarse = parameters.poles[: encoder.FINE], parameters.poles[encoder.FINE :]
    print(f"fine_pole_ps_min = {fine.min() * 1e12:.4g}")
    print(f"fine_pole_ps_max = {fine.max() * 1e12:.4g}")
    print(f"coarse_pole_ps_min = {coarse.min() * 1e12:.4g}")
    print(f"coarse_pole_ps_max = {coarse.max() * 1e12:.4g}")
    print(f"comparator_delay_ps_min = {parameters.delays.min() * 1e12:.4g}")
    print(f"comparator_delay_ps_max = {parameters.delays.max() * 1e12:.4g}")
    print(f"coarse_to_fine_delay_ps = {parameters.coarse_to_fine * 1e12:.4g}")
    print(f"coarse_to_fine_delay_periods = {parameters.coarse_to_fine / period:.4g}")
    extra = [abs(value) for rows in parameters.crossings for row in rows for value in row[1:]]
    print(f"crossing_extra_delay_ps_max = {max(extra) * 1e12:.4g}")
    print(f"latch_aperture_ps = {parameters.aperture * 1e12:.4g}")
    print(f"comparator noise, an estimate from .noise (ngspice has no periodic noise analysis): {parameters.noise_volts / LSB:.3g} LSB rms")
