"""Static current into a net."""

import numpy as np
import pytest

from lorset.leakage import devices_on_net, operating_vectors, static_current, window_average

PA = 1e-12

NETLIST = """* two levels
.subckt follower in out vdd vss
xn out in tail vss sg13_lv_nmos w=1u l=1u $ gate on in
xp out in ptail vdd sg13_lv_pmos w=2u l=1u
.ends follower

.subckt block vtune pout vdd vss
xsw pout en vtune
+ vss sg13_lv_nmos w=0.3u l=0.13u
xswp pout en_b vtune dump sg13_lv_pmos w=0.6u l=0.13u
xbuf vtune dump vdd vss follower
xcap vtune vss cap_cmim w=5u l=5u
cwire vtune vss 2f
xother a b vdd vss follower
.ends block
"""


def test_devices_are_found_through_levels_with_their_signs():
    found = devices_on_net(NETLIST, "block", "vtune")
    assert found == [
        ("xsw.nsg13_lv_nmos", 1, ("s",)),
        ("xswp.nsg13_lv_pmos", -1, ("s",)),
        ("xbuf.xn.nsg13_lv_nmos", 1, ("g",)),
        ("xbuf.xp.nsg13_lv_pmos", -1, ("g",)),
    ]


def test_a_device_with_two_terminals_on_the_net_lists_both():
    text = ".subckt var vtune tank vss\nxv vtune tank vtune vss sg13_lv_nmos w=1u l=0.3u m=22\n.ends var\n"
    assert devices_on_net(text, "var", "vtune") == [("xv.nsg13_lv_nmos", 1, ("d", "s"))]


def test_vector_names_follow_the_instance_path():
    found = devices_on_net(NETLIST, "block", "vtune")
    names = operating_vectors("xsspd", found)
    assert names[:3] == ["@n.xsspd.xsw.nsg13_lv_nmos[ise]", "@n.xsspd.xsw.nsg13_lv_nmos[sdint]",
                         "@n.xsspd.xsw.nsg13_lv_nmos[ide]"]
    assert "@n.xsspd.xbuf.xn.nsg13_lv_nmos[ige]" in names
    assert "@n.xsspd.xbuf.xn.nsg13_lv_nmos[sdint]" not in names


def test_a_device_conducting_backwards_reports_its_source_as_drain():
    devices = [("xp.nsg13_lv_pmos", -1, ("s",))]
    base = "@n.x.xp.nsg13_lv_pmos"
    traces = {f"{base}[sdint]": np.array([1.0, -1.0]),
              f"{base}[ise]": np.array([2 * PA, 9 * PA]),
              f"{base}[ide]": np.array([9 * PA, 5 * PA])}
    assert static_current(traces, "x", devices) == pytest.approx(np.array([-2 * PA, -5 * PA]))


def test_pmos_currents_change_sign_and_nmos_currents_do_not():
    devices = [("xn.nsg13_lv_nmos", 1, ("g",)), ("xp.nsg13_lv_pmos", -1, ("g",))]
    traces = {"@n.x.xn.nsg13_lv_nmos[ige]": np.full(4, 2 * PA),
              "@n.x.xp.nsg13_lv_pmos[ige]": np.full(4, 3 * PA)}
    assert static_current(traces, "x", devices) == pytest.approx(np.full(4, -1 * PA))


def test_window_average_removes_whole_periods_of_ripple():
    t = np.linspace(0, 10e-9, 4001)
    values = 7 * PA + 5e-6 * np.sin(2 * np.pi * 6e9 * t)
    assert window_average(t, values, 5e-9, 10e-9) == pytest.approx(7 * PA, abs=0.05 * PA)


def test_window_average_of_a_ramp_is_its_midpoint():
    t = np.linspace(0, 1, 11)
    assert window_average(t, 4 * t, 0.25, 0.75) == pytest.approx(2.0)


def test_a_resistor_on_the_net_is_refused():
    text = ".subckt f vtune vss\nr1 vtune vss 20k\n.ends f\n"
    with pytest.raises(ValueError, match="r1 .r element. sits on 'vtune'"):
        devices_on_net(text, "f", "vtune")


def test_an_unknown_device_on_the_net_is_refused():
    text = ".subckt f vtune vss\nxr vtune nz vss rppd w=1u l=76u\n.ends f\n"
    with pytest.raises(ValueError, match="xr .rppd. sits on 'vtune' and is not a known device"):
        devices_on_net(text, "f", "vtune")


def test_missing_subcircuit_port_and_ends_fail():
    with pytest.raises(ValueError, match="no subcircuit 'sspd'"):
        devices_on_net(NETLIST, "sspd", "vtune")
    with pytest.raises(ValueError, match="has no port 'tune'"):
        devices_on_net(NETLIST, "block", "tune")
    with pytest.raises(ValueError, match="has no .ends"):
        devices_on_net(".subckt f a b\nxn a b a b sg13_lv_nmos\n", "f", "a")


def test_missing_trace_and_window_outside_fail():
    devices = [("xn.nsg13_lv_nmos", 1, ("g",))]
    with pytest.raises(ValueError, match="no trace '@n.x.xn.nsg13_lv_nmos\\[ige\\]'"):
        static_current({}, "x", devices)
    with pytest.raises(ValueError, match="no device of 'x' sits on the net"):
        static_current({}, "x", [])
    t = np.linspace(0, 1, 11)
    with pytest.raises(ValueError, match="lies outside the record"):
        window_average(t, t, 0.5, 1.5)
