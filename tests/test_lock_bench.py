import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import lock  # noqa: E402
import measure  # noqa: E402

T = lock.T_OUT


def test_wrap_keeps_sign_and_period():
    assert lock.wrap(0.3 * T, T) == pytest.approx(0.3 * T)
    assert lock.wrap(0.7 * T, T) == pytest.approx(-0.3 * T)
    assert lock.wrap(-0.7 * T, T) == pytest.approx(0.3 * T)


def test_locked_phase_across_the_wrap():
    edges = np.arange(5) * lock.T_REF
    for phase in (0.1 * T, 0.97 * T):
        crossings = np.sort(np.concatenate([e + phase + np.arange(-2, 18) * T for e in edges]))
        crossings = np.unique(np.round(crossings, 15))
        assert lock.wrap(lock.locked_phase(crossings, edges) - phase, T) == pytest.approx(0, abs=1e-15)


KAOLI = """* top
.subckt kaoli vdd vlogic vss a y
+ z
xa vdd vss a y blk
xb vlogic vss y z blk2
.ends kaoli
"""


def test_metered_top_brings_out_each_supply():
    ports = lock.subckt_ports(".subckt blk vdd vss i o\n.ends\n.subckt blk2 vlogic vss i\n+ o\n.ends\n")
    text, meters = lock.metered_top(KAOLI, ports)
    assert meters == [("a", "vdd"), ("b", "vlogic")]
    assert ".subckt kaoli_metered vss a y z vdd_a vlogic_b" in text
    assert "xa vdd_a vss a y blk" in text


def test_metered_top_refuses_a_device_or_a_port_mismatch():
    ports = lock.subckt_ports(".subckt blk vdd vss i o\n.ends\n.subckt blk2 vlogic vss i o\n.ends\n")
    with pytest.raises(measure.MeasureError):
        lock.metered_top(KAOLI.replace("xb vlogic", "r1 y z 1k\nxb vlogic"), ports)
    with pytest.raises(measure.MeasureError):
        lock.metered_top(KAOLI.replace("xa vdd vss a y blk", "xa vdd vss a blk"), ports)


FILTER = """.subckt filter vctrl vss
xr vctrl zero vss rppd w=1u l=69.8u            ; 18 kohm
xc1a zero vss cap_cmim w=57.7u l=57.7u         ; 5 pf
xc2 vctrl vss cap_cmim w=25.8u
+ l=25.8u                                      ; 1 pf
cw_vctrl vctrl vss 10f
.ends filter
"""


def test_filter_nodes_are_its_nets_and_plates():
    assert lock.filter_nodes(FILTER) == ["vctrl", "xdut.xlf.xc1a.1", "xdut.xlf.xc2.1", "xdut.xlf.zero"]


def test_filter_nodes_refuses_a_netlist_without_the_filter():
    with pytest.raises(measure.MeasureError):
        lock.filter_nodes(FILTER.replace("filter", "loopfilter"))


def test_equilibrium_code_moves_the_detector_to_the_pumps_zero():
    # the detector's offset falls 1 ps a code: 0 ps at code 60, -24 ps at code 84
    a, b = [0.1e-12, -0.1e-12, 0.0], [-24e-12, -23.9e-12]
    assert lock.equilibrium_code(60, 84, a, b, -23e-12, 1e-12) == 83
    assert lock.equilibrium_code(60, 84, a, b, 0.0, 1e-12) == 60
    # the other sign of the trim's action, and a step of 2 ps a code
    assert lock.equilibrium_code(60, 84, [0.0], [24e-12], -23e-12, 1e-12) == 37
    assert lock.equilibrium_code(60, 84, [0.0], [-48e-12], -23e-12, 2e-12) == 72


def test_equilibrium_code_refuses_a_dead_trim_or_a_clipped_code():
    with pytest.raises(measure.MeasureError):
        lock.equilibrium_code(60, 84, [0.0], [-2e-12], -23e-12, 1e-12)
    with pytest.raises(measure.MeasureError):
        lock.equilibrium_code(230, 254, [0.0], [-24e-12], -40e-12, 1e-12)


def test_delay_per_code_pairs_each_edge_with_its_own():
    lo = np.array([1.2e-9, 6.2e-9, 11.2e-9])
    # the late copy, 64 ps later, has lost its last edge past the run's end
    assert lock.delay_per_code(lo, lo[:2] + 64e-12, 64) == pytest.approx(1e-12)
    assert lock.delay_per_code(lo, lo + 128e-12, 64) == pytest.approx(2e-12)
    assert lock.delay_per_code(lo + 64e-12, lo, 64) == pytest.approx(-1e-12)
    with pytest.raises(measure.MeasureError):
        lock.delay_per_code(lo[:1], lo[:1], 64)


def test_device_counts_expand_every_level_and_kit_cell():
    text = open(os.path.join(os.path.dirname(__file__), "cases", "lock_cells.spice")).read()
    top = ".subckt kaoli_metered vdd vss i o\nxt vdd vss i o blk2\nxu vdd vss o p blk\n.ends\n"
    # blk: 1 hv nmos + 2 inverters of 2 = 5 MOS, 1 npn; blk2 holds two blk; the top three blk
    assert lock.device_counts(text, top) == (15, 3)
    with pytest.raises(measure.MeasureError):
        lock.device_counts(text, top.replace("kaoli_metered", "other"))


def test_shift_pieces_add_up_within_the_largest_piece():
    for k in range(-8, 9):
        pieces = lock.shift_pieces(k)
        assert sum(pieces) == k
        assert all(0 < abs(p) <= lock.PIECE for p in pieces)
        assert all(p * k > 0 for p in pieces)
    assert lock.shift_pieces(0) == []
    assert lock.shift_pieces(8) == [3, 3, 2]


def ring_between_pulses(period, cycles=3):
    """Ring crossings at a fixed period, each reference cycle restarted at its edge (the pulse)."""
    edges = np.arange(cycles + 1) * lock.T_REF
    crossings = np.concatenate([e + 20e-12 + np.arange(16) * period for e in edges[:-1]])
    return crossings, edges[:-1]


def test_centring_signed_is_positive_for_a_ring_running_fast():
    fast, edges = ring_between_pulses(T * (1 - 1e-3))
    slow, _ = ring_between_pulses(T * (1 + 1e-3))
    assert lock.centring_signed_ppm(fast, edges) == pytest.approx(1001, rel=1e-3)
    assert lock.centring_signed_ppm(slow, edges) == pytest.approx(-999, rel=1e-3)
    with pytest.raises(measure.MeasureError):
        lock.centring_signed_ppm(fast[:2], edges)


def test_mean_period_over_whole_reference_cycles():
    crossings = 7e-12 + np.arange(64) * T * (1 + 2e-3)
    assert lock.mean_period(crossings, 0.0, 2 * lock.T_REF) == pytest.approx(T * (1 + 2e-3))
    with pytest.raises(measure.MeasureError):
        lock.mean_period(crossings[:10], 0.0, 2 * lock.T_REF)


def test_pwl_levels_ramp_from_the_level_before():
    assert lock.pwl_levels([(0.0, 0)], 1.2) == "[ 0 0 ]"
    text = lock.pwl_levels([(0.0, 0), (1e-9, 1), (2e-9, 0)], 1.2)
    assert text == "[ 0 0 1e-09 0 1.1e-09 1.2 2e-09 1.2 2.1e-09 0 ]"


def test_held_nodes_leave_the_bench_sources_out():
    nodes = {"xdut.xring.o1p": 1.0, "div": 0.0, "c_trim0": 1.2, "trim0": 1.2, "ref": 0.0, "vctrl_cp": 1.1}
    assert lock.held_nodes(nodes) == {"xdut.xring.o1p": 1.0, "div": 0.0}


def test_settled_level_of_a_geometric_approach():
    values = [1.1 + 5e-3 * 0.8 ** k for k in range(3)]
    assert lock.settled_level(values) == pytest.approx(1.1, abs=1e-9)
    rising = [1.1 - 2e-3 * 0.5 ** k for k in range(3)]
    assert lock.settled_level(rising) == pytest.approx(1.1, abs=1e-9)
    # no approach (steady, growing or alternating): the last sample
    assert lock.settled_level([1.1, 1.1, 1.1]) == 1.1
    assert lock.settled_level([1.1, 1.101, 1.103]) == 1.103
    assert lock.settled_level([1.1, 1.101, 1.1]) == 1.1


def test_sampler_balance_is_positive_when_the_ring_crosses_first():
    edges = np.arange(3) * lock.T_REF
    ring = np.sort(np.concatenate([e + np.arange(16) * T for e in edges]))
    clock = edges + 3 * T + 2e-12          # the clock 2 ps after a ring crossing: early
    assert lock.sampler_balance(ring, clock, edges) == pytest.approx([2e-12] * 3, abs=1e-15)
    assert lock.sampler_balance(ring, edges + 3 * T - 1.5e-12, edges) == pytest.approx([-1.5e-12] * 3, abs=1e-15)
    with pytest.raises(measure.MeasureError):
        lock.sampler_balance(ring, clock[:1], edges)


def test_session_decks_take_klu_with_rshunt(tmp_path):
    # KLU cannot hold a node that only OSDI resistors touch: a session deck with KLU carries rshunt
    top = ".subckt kaoli_metered vss\n.ends\n"
    netlist = tmp_path / "n.spice"
    netlist.write_text(FILTER)
    text = lock.loop_deck("h.spice", str(netlist), top, [], {}, 1.2, state={"xdut.a": 1.0}, vctrl0=1.1)
    options = [line for line in text.splitlines() if line.startswith(".option")]
    assert any("rshunt=1e12" in line for line in options) and any("klu" in line for line in options)
    power = lock.loop_deck("h.spice", str(netlist), top, [], {}, 1.2, data="p.txt", power_up=True)
    assert not any("klu" in line for line in power.splitlines() if line.startswith(".option"))


def test_cycle_corrections_pair_each_cycle_with_its_comparison():
    edges = np.arange(4) * lock.T_REF
    refd = edges + 0.83e-9                                    # the detector's reference edge in each cycle
    offsets = np.array([20e-12, 5e-12, -3e-12, -4e-12])
    t = np.linspace(0, 4 * lock.T_REF, 4001)
    # a 1 us pulse of current after each comparison: charge = 1 ns x current, its sign the offset's
    i = np.zeros_like(t)
    for e, x in zip(refd, offsets):
        i[(t >= e) & (t < e + 1e-9)] = np.sign(x) * 1e-6
    x, q = lock.cycle_corrections(edges, refd, offsets, t, i)
    assert list(x) == list(offsets[:3])
    assert q == pytest.approx(np.sign(offsets[:3]) * 1e-15, rel=2e-3)
    with pytest.raises(measure.MeasureError):
        lock.cycle_corrections(edges, np.delete(refd, 1), np.delete(offsets, 1), t, i)    # a cycle without one
    with pytest.raises(measure.MeasureError):
        lock.cycle_corrections(edges, refd, offsets[:3], t, i)


def test_first_aim_takes_the_shift_by_the_rings_law_inside_the_window():
    assert lock.first_aim(1.1, 2.1e-3) == pytest.approx(1.1 - 2.1e-3 / 0.14)
    assert lock.first_aim(0.61, 2.1e-3) == 0.6
    assert lock.first_aim(1.6, -0.1) == 1.6


def test_next_aim_by_the_presets_secant_clipped_to_half_and_twice_the_law():
    law = lock.ringtune.FINE_PER_VOLT
    # one session: the law's slope; the step takes preset + shift to zero
    v, kp = lock.next_aim([(1.10, None, -3e-3)], 2e-3, law)
    assert (v, kp) == (pytest.approx(1.10 + 1e-3 / law), law)
    # two sessions: their secant, 0.1 a volt
    v, kp = lock.next_aim([(1.10, None, -3e-3), (1.11, None, -2e-3)], 1.5e-3, law)
    assert kp == pytest.approx(0.1) and v == pytest.approx(1.11 + 0.5e-3 / 0.1)
    # a secant too steep or of the wrong sign is clipped to twice or half the law
    assert lock.next_aim([(1.10, None, -3e-3), (1.11, None, 3e-3)], 0.0, law)[1] == pytest.approx(2 * law)
    assert lock.next_aim([(1.10, None, -3e-3), (1.11, None, -4e-3)], 0.0, law)[1] == pytest.approx(law / 2)
    # two sessions at one control voltage keep the slope they had; the aim stays inside the window
    assert lock.next_aim([(1.6, None, -3e-2), (1.6, None, -3e-2)], 0.0, 0.1)[0] == 1.6
    assert lock.next_aim([(1.6, None, -3e-2), (1.6, None, -3e-2)], 0.0, 0.1)[1] == 0.1
    assert lock.next_aim([(0.7, None, 3e-2)], 0.0, law)[0] == 0.6


def test_sessions_verdict_stops_at_the_windows_end_or_the_last_session():
    tries = [(1.5, None, -2e-2), (1.6, None, -1e-2)]
    assert lock.sessions_verdict(tries, 1.55) is None
    assert "window's end (1.6000 V)" in lock.sessions_verdict(tries, 1.6)
    assert "in 2 sessions" in lock.sessions_verdict(tries, 1.55, sessions=2)


def test_align_code_ends_where_the_tracked_ring_meets_the_sampler():
    step = 1e-12
    # the ring crosses 20 ps before the clock once tracking has taken out a 5 ps detector offset:
    # the last code that still reads early is 19 up
    assert lock.align_code(15e-12, 5e-12, step) == lock.TRIM_NOMINAL + 19
    assert lock.align_code(-15e-12, -5e-12, step) == lock.TRIM_NOMINAL - 21
    # a step twice as large halves the codes
    assert lock.align_code(15e-12, 5e-12, 2 * step) == lock.TRIM_NOMINAL + 9


def test_align_code_leaves_the_falling_crossing_for_the_rising_one():
    step = 2e-12
    # tracked just short of half a period: the nearer rising crossing lies 150 ps the other way, never on
    # the unstable point where early turns to late across the wrap
    tracked = lock.T_OUT / 2 - 2e-12
    code = lock.align_code(tracked, 0.0, step)
    residue = lock.wrap(tracked - (code - lock.TRIM_NOMINAL) * step, lock.T_OUT)
    assert 0 < residue <= step


def test_align_code_runs_to_a_rail_without_a_balance_in_reach():
    step = 0.1e-12
    assert lock.align_code(100e-12, 0.0, step) == lock.TRIM_CODES - 1
    assert lock.align_code(-100e-12, 0.0, step) == 0


def test_free_sampler_moves_with_the_tracked_ring_to_the_null():
    # tracking moves the ring 10 ps later (clock less crossing 25 -> 15 ps); the null lies 30 ps
    # before the detector's zero, so there the clock comes 45 ps after the crossing
    assert lock.free_sampler(25e-12, -10e-12, -30e-12) == pytest.approx(45e-12)
    assert lock.free_sampler(-25e-12, 10e-12, 30e-12) == pytest.approx(-45e-12)
    # whole output periods of the detector drop out
    assert lock.free_sampler(25e-12, -10e-12 + 3 * lock.T_OUT, -30e-12) == pytest.approx(45e-12)
