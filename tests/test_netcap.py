import pytest

from ringstore import netcap
from ringstore.measure import MeasurementError

NETLIST = """\
* block, extracted by Magic
.subckt block VDD VSS A H0 H1
X0 H0 G0 VDD VDD sg13_lv_pmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.5u
X1 H0 VSS cap_cmim l=18.2u w=18.2u
Cw0 h0 VSS 1f
Cw1 H0 A 1e-15
Cw2 A VSS 0.001p
Cw3 H0 H1 2.5f
Cw4 H1 vss 5e-16
.ends
"""


def write(tmp_path, text, name="block.spice"):
    path = tmp_path / name
    path.write_text(text)
    return path


def printed(capsys):
    lines = capsys.readouterr().out.splitlines()
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


@pytest.mark.parametrize("text", ["1f", "1e-15", "0.001p", "1E-3P", "1e-3p", ".001p", "0.000001n"])
def test_farads_reads_every_spelling_of_one_femtofarad(text):
    assert netcap.farads(text) == pytest.approx(1e-15, rel=1e-12)


def test_farads_tells_meg_from_milli():
    assert netcap.farads("2meg") == pytest.approx(2e6)
    assert netcap.farads("2m") == pytest.approx(2e-3)
    assert netcap.farads("3k") == pytest.approx(3e3)


def test_known_totals_count_coupling_on_both_nets(tmp_path):
    totals = netcap.wiring_ff(write(tmp_path, NETLIST), ["H0", "H1", "a", "VSS"])
    assert totals["H0"] == pytest.approx(4.5, abs=1e-9)
    assert totals["H1"] == pytest.approx(3.0, abs=1e-9)
    assert totals["a"] == pytest.approx(2.0, abs=1e-9)
    assert totals["VSS"] == pytest.approx(2.5, abs=1e-9)


@pytest.mark.parametrize("nets", [["H0", "H1"], ["H1", "H0"], ["A", "H1", "H0"], ["H0", "A", "H1"]])
def test_spread_does_not_depend_on_order(tmp_path, capsys, nets):
    assert netcap.main(["netcap", str(write(tmp_path, NETLIST))] + nets) == 0
    figures = printed(capsys)
    assert figures["H0_ff"] == pytest.approx(4.5, abs=1e-4)
    assert figures["H1_ff"] == pytest.approx(3.0, abs=1e-4)
    expected = 2.5 if "A" in nets else 1.5
    assert figures["spread_ff"] == pytest.approx(expected, abs=1e-4)


def test_continuation_of_a_device_is_not_counted(tmp_path):
    text = NETLIST.replace(".ends", """\
X2 H1 G1
+ VDD VDD sg13_lv_pmos w=2u l=0.5u
+ c=3f
X3 H1
+ VSS cap_cmim l=18.2u w=18.2u
Cw5 H1
+ VSS 1f
.ends""")
    totals = netcap.wiring_ff(write(tmp_path, text), ["H1"])
    assert totals["H1"] == pytest.approx(4.0, abs=1e-9)


def test_missing_file_fails(tmp_path, capsys):
    with pytest.raises(MeasurementError):
        netcap.wiring_ff(tmp_path / "absent.spice", ["H0"])
    assert netcap.main(["netcap", str(tmp_path / "absent.spice"), "H0"]) != 0
    assert "absent.spice" in capsys.readouterr().err


@pytest.mark.parametrize("line", ["Cw9 H0 VSS 1.2.3f", "Cw9 H0 VSS onef", "Cw9 H0 VSS 1x",
                                  "Cw9 H0 VSS", "Cw9 H0 VSS 1f 2f"])
def test_garbled_capacitor_fails(tmp_path, capsys, line):
    path = write(tmp_path, NETLIST.replace(".ends", line + "\n.ends"))
    with pytest.raises(MeasurementError):
        netcap.wiring_ff(path, ["H0"])
    assert netcap.main(["netcap", str(path), "H0"]) != 0
    assert capsys.readouterr().err


def test_unknown_net_fails(tmp_path, capsys):
    path = write(tmp_path, NETLIST)
    with pytest.raises(MeasurementError):
        netcap.wiring_ff(path, ["H0", "H7"])
    assert netcap.main(["netcap", str(path), "H0", "H7"]) != 0
    assert "H7" in capsys.readouterr().err


def test_net_only_on_a_device_is_unknown(tmp_path):
    with pytest.raises(MeasurementError):
        netcap.wiring_ff(write(tmp_path, NETLIST), ["G0"])


def test_file_without_subckt_fails(tmp_path):
    path = write(tmp_path, "Cw0 H0 VSS 1f\n")
    with pytest.raises(MeasurementError):
        netcap.wiring_ff(path, ["H0"])
