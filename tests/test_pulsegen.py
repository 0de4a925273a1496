import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402
import pulsegen  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def trapezoid(t, start, width, edge=20e-12, low=0.0, high=0.38e-3):
    """A pulse whose half-height crossings are at start and start + width."""
    rise = np.clip((t - start) / edge + 0.5, 0, 1)
    fall = np.clip((t - start - width) / edge + 0.5, 0, 1)
    return low + (high - low) * (rise - fall)


def test_pulse_width_known_and_not_off_by_two():
    t = np.arange(0, 3e-9, 1e-12)
    width, centre = measure.pulse_width(t, trapezoid(t, 1e-9, 156e-12), 0.5e-9, 2e-9, 0.1e-3)
    assert width == pytest.approx(156e-12, abs=0.5e-12)
    assert centre == pytest.approx(1.078e-9, abs=0.5e-12)
    width, _ = measure.pulse_width(t, trapezoid(t, 1e-9, 312e-12), 0.5e-9, 2e-9, 0.1e-3)
    assert width == pytest.approx(312e-12, abs=0.5e-12)


def test_pulse_width_refuses_a_dip_flat_line_two_pulses_and_a_short_record():
    t = np.arange(0, 3e-9, 1e-12)
    with pytest.raises(measure.MeasureError):
        measure.pulse_width(t, -trapezoid(t, 1e-9, 156e-12), 0.5e-9, 2e-9, 0.1e-3)
    with pytest.raises(measure.MeasureError):
        measure.pulse_width(t, np.full_like(t, 0.2e-3), 0.5e-9, 2e-9, 0.1e-3)
    two = trapezoid(t, 0.8e-9, 100e-12) + trapezoid(t, 1.5e-9, 100e-12)
    with pytest.raises(measure.MeasureError):
        measure.pulse_width(t, two, 0.5e-9, 2e-9, 0.1e-3)
    with pytest.raises(measure.MeasureError):
        measure.pulse_width(t, trapezoid(t, 1e-9, 156e-12), 0.5e-9, 4e-9, 0.1e-3)


def test_width_error_sign():
    assert measure.width_error_pct(170e-12, 3.2e9) == pytest.approx(8.8, abs=1e-9)
    assert measure.width_error_pct(140e-12, 3.2e9) == pytest.approx(-10.4, abs=1e-9)
    assert measure.width_error_pct(208.33e-12, 2.4e9) == pytest.approx(0.0, abs=0.01)
    with pytest.raises(measure.MeasureError):
        measure.width_error_pct(-1e-12, 3.2e9)


def test_worst_magnitude_either_order():
    assert measure.worst_magnitude([-12.0, 5.0]) == 12.0
    assert measure.worst_magnitude([5.0, -12.0]) == 12.0
    assert measure.worst_magnitude([3.0, -1.0]) == 3.0
    assert measure.worst_magnitude([-1.0, 3.0]) == 3.0
    with pytest.raises(measure.MeasureError):
        measure.worst_magnitude([])
    with pytest.raises(measure.MeasureError):
        measure.worst_magnitude([1.0, float("nan")])


def write_run(path, t, inj, clk, ipg, ref):
    columns = []
    for v in (inj, clk, ipg, ref, inj - 0.2e-3):
        columns += [t, v]
    np.savetxt(path, np.column_stack(columns))


def test_pulse_figures_from_a_known_run(tmp_path):
    f_out = 3.2e9
    period = pulsegen.N / f_out
    t = np.arange(0, pulsegen.T_EDGE + pulsegen.REF_CYCLES * period, 1e-12)
    edge = pulsegen.T_EDGE + (pulsegen.REF_CYCLES - 1) * period
    inj = trapezoid(t, edge + 250e-12, 150e-12) + trapezoid(t, edge - period + 250e-12, 150e-12) + 4e-6
    clk = np.where(t > edge + 320e-12, 0.2, -0.2) + 0.4 * (t - edge - 320e-12).clip(-1e-12, 0) / 1e-12
    ipg = np.full_like(t, 2.3e-3)
    ref = 1.2 * ((t - edge - 40e-12) / 30e-12 + 0.5).clip(0, 1)
    write_run(tmp_path / "w32.txt", t, inj, clk, ipg, ref)
    width, delay, offset, idd, idle = pulsegen.pulse_figures(tmp_path, "w32", f_out, 1.2)
    assert width == pytest.approx(150e-12, abs=1e-12)
    assert delay == pytest.approx(325e-12 - 40e-12, abs=1.5e-12)
    assert offset == pytest.approx(-5e-12, abs=1.5e-12)
    assert idd == pytest.approx(2.3e-3, rel=1e-6)
    assert idle == pytest.approx(4e-6, rel=1e-3)


def test_garbled_run_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(os.path.join(CASES, "pulsegen_garbled.txt"), pulsegen.NAMES)
    (tmp_path / "w32.txt").write_text(open(os.path.join(CASES, "pulsegen_garbled.txt")).read())
    with pytest.raises(measure.MeasureError):
        pulsegen.pulse_figures(tmp_path, "w32", 3.2e9, 1.2)
    with pytest.raises(measure.MeasureError):
        pulsegen.pulse_figures(tmp_path, "missing", 3.2e9, 1.2)


def test_netlist_without_the_cell_or_with_other_ports_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        pulsegen.npn_nodes(".subckt ring a b\nxq1 a b 0 0 npn13G2 Nx=1\n.ends ring\n")
    old = ".subckt pulsegen vdd vlogic vss ibias ref_buf inj_en band0 band1 band2 band3 band4\n" \
          "+ inj_p inj_n clk_sp clk_sn\nxq1 inj_p ref_buf e vss npn13G2 Nx=1\n.ends pulsegen\n"
    with pytest.raises(measure.MeasureError):
        pulsegen.npn_nodes(old)


def test_npn_nodes_maps_ports_and_inner_nets():
    text = (".subckt pulsegen vdd vlogic vss ibias ref_buf inj_en band0 band1 band2 band3 band4 vctrl\n"
            "+ inj_p inj_n clk_sp clk_sn\nxq1 inj_p ap eoa vss npn13G2 Nx=1  ; comment\n"
            "xm1 a b c vss sg13_lv_nmos w=1u l=0.13u\n.ends pulsegen\n")
    assert pulsegen.npn_nodes(text) == [("xq1", "inj_p", "xpg.eoa")]


def test_band_lines_are_never_held():
    # a bit that changes between the points would keep its old 2.5 V line behind its weak pull-up
    import pulsegen
    for node in ("xpg.g0", "xpg.gb4", "xring.g2", "xring.gb0", "band3"):
        assert pulsegen.SOURCE_NETS.match(node), node
    for node in ("xpg.d1p", "xpg.nt", "xring.o1p", "xpg.gx"):
        assert not pulsegen.SOURCE_NETS.match(node), node
