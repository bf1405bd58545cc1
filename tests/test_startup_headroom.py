import numpy as np
import pytest

from measure import headroom, startup
from measure.data import MeasureError
from tables import write_table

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
    return write_table(path, table)


def test_known_time_constant(tmp_path):
    # 5% is reached after ln(20) time constants
    figures, notes = startup.measure(record(tmp_path / "s.txt", fast_tau=1e-6, slow_tau=0.2e-6), 27.0)
    assert not notes
    assert figures["settle_us"] == pytest.approx(np.log(20) * 1.0, abs=0.02)


def test_slowest_ramp_is_reported_in_both_orders(tmp_path):
    first, _ = startup.measure(record(tmp_path / "a.txt", fast_tau=2e-6, slow_tau=0.5e-6), 27.0)
    second, _ = startup.measure(record(tmp_path / "b.txt", fast_tau=0.5e-6, slow_tau=2e-6), 27.0)
    assert first["settle_us"] == pytest.approx(np.log(20) * 2, abs=0.03)
    assert second["settle_us"] == pytest.approx(np.log(20) * 2, abs=0.03)


def test_dead_reference_reads_zero(tmp_path):
    figures, notes = startup.measure(record(tmp_path / "s.txt", reference=1e-9), 27.0)
    assert figures["n_unit_ratio"] < 1e-3
    assert figures["p_unit_ratio"] < 1e-3
    assert notes


def test_copy_that_never_starts_reads_the_record_end(tmp_path):
    figures, notes = startup.measure(record(tmp_path / "s.txt", stuck="slow"), 27.0)
    end = 121e-6 - startup.RAMP_START - startup.RAMPS["slow"]
    assert figures["settle_us"] == pytest.approx(end * 1e6)
    assert len(notes) == 2


def test_reference_at_half_the_design_current_reads_half(tmp_path):
    figures, _ = startup.measure(record(tmp_path / "s.txt", reference=UNIT / 2), 27.0)
    assert figures["n_unit_ratio"] == pytest.approx(0.5, rel=1e-3)
    assert figures["p_unit_ratio"] == pytest.approx(0.5, rel=1e-3)


def test_missing_temperature_fails(tmp_path, monkeypatch):
    record(tmp_path / "startup.txt")
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    assert startup.main(["x", str(tmp_path)]) == 1


LISTING = (
    "  101 : q.xadc.xfq.xq1.qnpn13g2 xadc.qp vinp xadc.e1 0 xadc.xfq.xq1.t xadc.xfq.xq1:npn13g2_nx_vbic\n"
    "  102 : q.xadc.xfe.xp3.xqa1.qnpn13g2 xadc.xfe.pre_n3 xadc.ph1p xadc.xfe.xp3.taila 0 t model\n"
    "  292 : n.xadc.xfq.xmt1.nsg13_lv_nmos xadc.e1 xadc.nbias 0 0 xadc.xfq.xmt1:sg13g2_lv_nmos_psp w=5e-06\n"
    "  293 : n.xadc.xl1.xm3.nsg13_lv_nmos xadc.xl1.a clk 0 0 xadc.xl1.xm3:sg13g2_lv_nmos_psp w=1e-06\n"
    "  294 : n.xadc.xbias.xn_sense.nsg13_lv_nmos xadc.xbias.kick xadc.nbias 0 0 model w=5e-06\n"
    "  295 : n.xadc.xcore.x7.nsg13_lv_pmos avdd xadc.pq xadc.qp avdd xadc.xcore.x7:sg13g2_lv_pmos_psp w=1e-05\n"
    "  296 : n.xadc.xcm.xmd.nsg13_lv_pmos xadc.pq xadc.pq avdd avdd xadc.xcm.xmd:sg13g2_lv_pmos_psp w=9e-05\n"
    "  297 : n.xadc.xbias.xp_vcm1.nsg13_lv_pmos xadc.vcm xadc.pbias avdd avdd xadc.xbias.xp_vcm1:sg13g2_lv_pmos_psp w=1e-05\n"
)


def test_listing_gives_hbt_terminals_tails_and_sources():
    # the PQ diode and the bias cell's own PMOS are not sources
    hbts, tails, sources = headroom.devices(LISTING)
    assert hbts["q.xadc.xfq.xq1.qnpn13g2"] == ["xadc.qp", "vinp", "xadc.e1"]
    assert tails == ["n.xadc.xfq.xmt1.nsg13_lv_nmos"]
    assert sources == ["n.xadc.xcore.x7.nsg13_lv_pmos"]


def sweep_tables(collector_top=1.3):
    points = headroom.POINTS
    ramp = np.linspace(0, 1, points)
    voltages = {
        "v(xadc.qp)": list(collector_top - 0.1 * ramp),
        "v(vinp)": list(1.15 + 0.4 * ramp),
        "v(xadc.e1)": list(0.3 + 0.4 * ramp),
        "v(xadc.xfe.pre_n3)": list(np.full(points, 1.0)),
        "v(xadc.ph1p)": list(np.full(points, 1.4)),
        "v(xadc.xfe.xp3.taila)": list(np.full(points, 0.55)),
    }
    # the extracted source names its AVDD terminal as drain, so its VDS and VDSAT are positive
    mos = {
        "mos0_vds": list(0.3 + 0.4 * ramp), "mos0_vdss": list(np.full(points, 0.1)),
        "mos1_vds": list(0.5 - 0.2 * ramp), "mos1_vdss": list(np.full(points, 0.25)),
    }
    return voltages, mos


def test_figures_pick_the_worst_of_each():
    hbts, tails, sources = headroom.devices(LISTING)
    voltages, mos_values = sweep_tables()
    result, (worst, lowest, tightest, tightest_source) = headroom.figures(hbts, tails, sources, voltages, mos_values)
    assert worst == "q.xadc.xfq.xq1.qnpn13g2"
    assert lowest == "q.xadc.xfe.xp3.xqa1.qnpn13g2"
    assert result["vce_min_on_v"] == pytest.approx(0.45)
    assert tightest == "n.xadc.xfq.xmt1.nsg13_lv_nmos"
    assert result["vce_max_v"] == pytest.approx(1.0)
    assert result["vbc_folder_max_v"] == pytest.approx(1.55 - 1.2)
    assert result["vbc_preamp_max_v"] == pytest.approx(0.4)
    assert result["tail_margin_min_v"] == pytest.approx(0.2)
    assert tightest_source == "n.xadc.xcore.x7.nsg13_lv_pmos"
    assert result["source_margin_min_v"] == pytest.approx(0.05)


def test_pmos_margin_reads_magnitudes():
    # a PMOS named the usual way has negative VDS and VDSAT, and reads the same margin
    hbts, tails, sources = headroom.devices(LISTING)
    voltages, mos_values = sweep_tables()
    mos_values["mos1_vds"] = [-value for value in mos_values["mos1_vds"]]
    mos_values["mos1_vdss"] = [-value for value in mos_values["mos1_vdss"]]
    result, _ = headroom.figures(hbts, tails, sources, voltages, mos_values)
    assert result["source_margin_min_v"] == pytest.approx(0.05)


def test_collector_order_matters():
    # a collector 0.2 V higher raises VCE and lowers the base-collector bias by as much
    hbts, tails, sources = headroom.devices(LISTING)
    result, _ = headroom.figures(hbts, tails, sources, *sweep_tables(collector_top=1.5))
    assert result["vce_max_v"] == pytest.approx(1.2)
    assert result["vbc_folder_max_v"] == pytest.approx(0.15)


def test_smallest_vce_counts_only_conducting_points():
    # the folder HBT turns off as its emitter rises, so its low VCE at the top does not count
    hbts, tails, sources = headroom.devices(LISTING)
    voltages, mos_values = sweep_tables()
    voltages["v(xadc.e1)"] = list(0.3 + 0.8 * np.linspace(0, 1, headroom.POINTS))
    result, (_, lowest, _, _) = headroom.figures(hbts, tails, sources, voltages, mos_values)
    assert lowest == "q.xadc.xfe.xp3.xqa1.qnpn13g2"
    assert result["vce_min_on_v"] == pytest.approx(0.45)


def test_sweep_with_no_conducting_hbt_fails():
    hbts, tails, sources = headroom.devices(LISTING)
    voltages, mos_values = sweep_tables()
    voltages["v(xadc.e1)"] = list(np.full(headroom.POINTS, 1.2))
    voltages["v(xadc.xfe.xp3.taila)"] = list(np.full(headroom.POINTS, 1.2))
    with pytest.raises(MeasureError):
        headroom.figures(hbts, tails, sources, voltages, mos_values)


def test_missing_node_fails():
    hbts, tails, sources = headroom.devices(LISTING)
    voltages, mos_values = sweep_tables()
    del voltages["v(xadc.e1)"]
    with pytest.raises(KeyError):
        headroom.figures(hbts, tails, sources, voltages, mos_values)
