import numpy as np
import pytest

from measure import headroom, startup
from measure.data import MeasureError

UNIT = startup.design_current(27.0)


def record(path, fast_tau=0.5e-6, slow_tau=0.5e-6, reference=UNIT, stuck=None):
    """Replica currents that rise exponentially after each ramp's end."""
    t = np.linspace(0, 121e-6, 24201)
    table = {"time": t}
    for side in "np":
        for copy, tau in (("fast", fast_tau), ("slow", slow_tau)):
            end = startup.RAMP_START + startup.RAMPS[copy]
            rise = np.where(t > end, 1 - np.exp(-(t - end) / tau), 0.0)
            final = 0.0 if copy == stuck else reference
            table[f"i(v{side}{copy})"] = -final * rise
        table[f"i(v{side}ref)"] = np.full_like(t, -reference)
    with open(path, "w") as handle:
        handle.write(" ".join(table) + "\n")
        for row in zip(*table.values()):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    return path


def test_known_time_constant(tmp_path):
    # 5% is reached after ln(20) time constants
    figures = startup.measure(record(tmp_path / "s.txt", fast_tau=1e-6, slow_tau=0.2e-6), 27.0)
    assert figures["settle_us"] == pytest.approx(np.log(20) * 1.0, abs=0.02)


def test_slowest_ramp_is_reported_in_both_orders(tmp_path):
    first = startup.measure(record(tmp_path / "a.txt", fast_tau=2e-6, slow_tau=0.5e-6), 27.0)
    second = startup.measure(record(tmp_path / "b.txt", fast_tau=0.5e-6, slow_tau=2e-6), 27.0)
    assert first["settle_us"] == pytest.approx(np.log(20) * 2, abs=0.03)
    assert second["settle_us"] == pytest.approx(np.log(20) * 2, abs=0.03)


def test_dead_reference_fails(tmp_path):
    with pytest.raises(MeasureError):
        startup.measure(record(tmp_path / "s.txt", reference=1e-9), 27.0)


def test_copy_that_never_starts_fails(tmp_path):
    with pytest.raises(MeasureError):
        startup.measure(record(tmp_path / "s.txt", stuck="slow"), 27.0)


def test_reference_at_half_the_design_current_fails(tmp_path):
    with pytest.raises(MeasureError):
        startup.measure(record(tmp_path / "s.txt", reference=UNIT / 2), 27.0)


def test_missing_temperature_fails(tmp_path, monkeypatch):
    record(tmp_path / "startup.txt")
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    assert startup.main(["x", str(tmp_path)]) == 1


SHOW = """ VBIC: Vertical Bipolar Inter-Company Model
     device     q.xadc.xfq.xq1.qnpn13g2     q.xadc.xc3.xp.xq2.qnpn13g2
      model xadc.xfq.xq1:npn13g2_nx_vbi xadc.xc3.xp.xq2:npn13g2_nx_vbi
        vbe              0.80              0.78
        vbc             -0.40              0.30
"""


def test_show_tables_give_vce_and_bc_bias():
    values = headroom.parse_show(SHOW + SHOW.replace("-0.40", "-0.60"))
    folder = values["q.xadc.xfq.xq1.qnpn13g2"]
    assert np.array(folder["vbe"]) - np.array(folder["vbc"]) == pytest.approx([1.2, 1.4])
    assert max(values["q.xadc.xc3.xp.xq2.qnpn13g2"]["vbc"]) == pytest.approx(0.30)


def test_show_table_with_a_missing_value_fails():
    with pytest.raises(MeasureError):
        headroom.parse_show(SHOW.replace("0.30", ""))


def test_tails_are_the_devices_on_nbias():
    listing = (
        "  292 : n.xadc.xfq.xmt1.nsg13_lv_nmos xadc.xfq.e1 xadc.nbias 0 0 xadc.xfq.xmt1:sg13g2_lv_nmos_psp w=5e-06\n"
        "  293 : n.xadc.xc1.xl.xm3.nsg13_lv_nmos xadc.xc1.xl.a clk 0 0 xadc.xc1.xl.xm3:sg13g2_lv_nmos_psp w=1e-06\n"
    )
    assert headroom.tails(listing) == ["n.xadc.xfq.xmt1.nsg13_lv_nmos"]


def test_unprinted_tail_fails():
    with pytest.raises(MeasureError):
        headroom.parse_prints("@n.a[vds] = 0.3\n", ["@n.a[vds]", "@n.a[vdss]"])
