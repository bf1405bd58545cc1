import numpy as np
import pytest

from measure import latch_offset
from measure.data import MeasureError, read_table
from tables import write_table


def record(path, offsets_mv, dvdd=1.2):
    """Latch outputs that turn to 1 once the ramp passes each offset, held over each period."""
    period = latch_offset.PERIOD
    t = np.arange(0, latch_offset.CYCLES * period + period, 10e-12)
    ramp = -latch_offset.SPAN + 2 * latch_offset.SPAN * t / (latch_offset.CYCLES * period)
    table = {"time": t}
    for number, offset in enumerate(offsets_mv):
        table[f"v(d{number})"] = np.where(ramp > offset * 1e-3, dvdd, 0.0)
    return write_table(path, table)


def test_known_offsets(tmp_path):
    offsets = [-30.0, -4.0, 0.0, 12.5, 55.0]
    found = latch_offset.thresholds(read_table(record(tmp_path / "o.txt", offsets))) * 1e3
    # one decision is 0.625 mV of ramp
    assert found == pytest.approx(offsets, abs=1.3)


def test_offset_beyond_the_ramp_fails(tmp_path):
    with pytest.raises(MeasureError, match="beyond"):
        latch_offset.thresholds(read_table(record(tmp_path / "o.txt", [0.0, 95.0])))
