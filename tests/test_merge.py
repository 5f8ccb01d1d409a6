import pytest

from begtwin import merge

FINGER = "sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0"
SWAPPED = "sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0"


def test_parallel_fingers_in_either_order_become_one_device():
    lines = [".subckt top A B G VSS", f"X0 A G B VSS {FINGER}", f"X1 B G A VSS {SWAPPED}",
             f"X2 A G B VSS {FINGER}", "Cw0 A G 1.5e-16", ".ends top"]
    out, before, after = merge.merge(lines)
    assert (before, after) == (3, 1)
    assert out == [".subckt top A B G VSS", f"X0 A G B VSS {FINGER} m=3", "Cw0 A G 1.5e-16", ".ends top"]


def test_devices_that_differ_stay_apart():
    lines = [f"X0 A G B VSS {FINGER}",
             f"X1 A G B VSS {FINGER.replace('w=2u', 'w=3u')}",          # width
             f"X2 A H B VSS {FINGER}",                                   # gate
             f"X3 A G B VSS {FINGER.replace('as=0.38p', 'as=0.68p')}",  # junction area
             f"X4 B G A VSS {FINGER}"]                                   # swapped nets, areas not swapped
    out, before, after = merge.merge(lines)
    assert (before, after) == (5, 5)
    assert out == lines


def test_garbled_or_multiplied_device_fails():
    with pytest.raises(ValueError):
        merge.merge(["X0 A G B VSS sg13_lv_nmos w=2u l=0.13u junk"])
    with pytest.raises(ValueError):
        merge.merge(["X0 A G B VSS sg13_lv_nmos w=2u"])
    with pytest.raises(ValueError):
        merge.merge([f"X0 A G B VSS {FINGER} m=2"])


def test_netlist_without_subcircuit_fails(tmp_path):
    source = tmp_path / "empty.spice"
    source.write_text("* nothing\n")
    with pytest.raises(SystemExit):
        merge.main([str(source), str(tmp_path / "out.spice")])
