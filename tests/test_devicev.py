import numpy as np
import pytest

from ringstore import devicev

NETLIST = """
.subckt leaf VDD VSS IN OUT
XM1 OUT IN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM2 OUT IN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XM3 mid IN OUT VDD sg13_hv_pmos w=2u l=0.4u ng=1 m=1
.ends leaf
.subckt top VDD VSS A Y
x1 VDD VSS A n1 leaf
x2 VDD VSS n1
+ Y leaf
.ends top
xdut vdd 0 a y top
xb vdd 0 y z leaf
"""


def write_raw(path, waves):
    names = list(waves)
    points = len(waves[names[0]])
    header = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    header += [f"\t{k}\t{name}\tvoltage" for k, name in enumerate(names)]
    data = np.column_stack([waves[name] for name in names]).astype("<f8")
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + data.tobytes())


def test_devices_below_the_dut_with_hierarchical_nodes():
    found = devicev.devices(NETLIST)
    names = [path for path, _, _ in found]
    assert names == ["xdut.x1.xm1", "xdut.x1.xm2", "xdut.x2.xm1", "xdut.x2.xm2"]
    pins = dict((path, pins) for path, _, pins in found)
    assert pins["xdut.x1.xm1"] == {"d": "xdut.n1", "g": "a", "s": "0", "b": "0"}
    assert pins["xdut.x2.xm2"] == {"d": "y", "g": "xdut.n1", "s": "vdd", "b": "vdd"}


def test_extremes_finds_the_largest_pair(tmp_path):
    t = np.linspace(0.0, 1e-9, 5)
    waves = {"time": t, "v(vdd)": np.full(5, 1.2), "v(a)": np.array([0, 1.2, 0, 0, 0.0]),
             "v(xdut.n1)": np.array([1.2, 0, 1.2, 1.2, 1.2]), "v(y)": np.array([0, 0, 0, 2.0, 0.0])}
    path = tmp_path / "vmax.raw"
    write_raw(path, waves)
    rows = devicev.extremes(NETLIST, devicev.read_raw(path), 1.2)
    worst, pair, device, model, above = rows[0]
    assert worst == pytest.approx(2.0)
    assert device == "xdut.x2.xm1"
    assert pair in ("ds", "db")
    # y sits at 2.0 V for one sample, and the samples on both sides count: two steps of 0.25 ns
    assert above == pytest.approx(0.5e-9)
    assert all(row[4] == 0.0 for row in rows if row[0] <= 1.2)


def test_time_above_vdd_is_counted_for_either_sign(tmp_path):
    t = np.linspace(0.0, 10e-9, 11)
    low = np.where((t > 2.5e-9) & (t < 6.5e-9), -0.3, 0.0)
    waves = {"time": t, "v(vdd)": np.full(11, 1.2), "v(a)": np.zeros(11), "v(xdut.n1)": low,
             "v(y)": np.zeros(11)}
    path = tmp_path / "whole.raw"
    write_raw(path, waves)
    rows = {row[2]: row for row in devicev.extremes(NETLIST, devicev.read_raw(path), 1.2)}
    # n1 at -0.3 V for samples 3 to 6 puts 1.5 V across xdut.x1.xm2 (drain n1, source vdd)
    assert rows["xdut.x1.xm2"][0] == pytest.approx(1.5)
    assert rows["xdut.x1.xm2"][4] == pytest.approx(5e-9)
    assert rows["xdut.x2.xm1"][4] == 0.0


def test_figures_report_the_excess_over_vdd(tmp_path):
    t = np.linspace(0.0, 1e-9, 5)
    waves = {"time": t, "v(vdd)": np.full(5, 1.2), "v(a)": np.array([0, 1.2, 0, 0, 0.0]),
             "v(xdut.n1)": np.array([1.2, 0, 1.2, 1.2, 1.2]), "v(y)": np.array([0, 0, 0, 1.3, 0.0])}
    write_raw(tmp_path / "whole.raw", waves)
    (tmp_path / "cells.spice").write_text(NETLIST)
    (tmp_path / "run.sp").write_text("* run\n")
    values, lines = devicev.figures(tmp_path, 1.2)
    assert values["lv_max_v"] == pytest.approx(1.3)
    assert values["lv_over_vdd_v"] == pytest.approx(0.1)
    assert values["lv_devices"] == 4 and values["lv_above_vdd"] == 1
    assert "xdut.x2.xm1" in lines[0]


def test_missing_node_fails(tmp_path):
    t = np.linspace(0.0, 1e-9, 3)
    path = tmp_path / "vmax.raw"
    write_raw(path, {"time": t, "v(vdd)": np.full(3, 1.2)})
    with pytest.raises(KeyError):
        devicev.extremes(NETLIST, devicev.read_raw(path), 1.2)


def test_garbled_raw_fails(tmp_path):
    path = tmp_path / "vmax.raw"
    path.write_text("Title: test\nNo. Variables: 2\n")
    with pytest.raises(ValueError):
        devicev.read_raw(path)


def test_no_device_under_the_root_fails():
    with pytest.raises(ValueError):
        devicev.devices(NETLIST, root="xnothing")
