import pytest

from lestap.netlist import NetlistError, flatten, keep_subcircuits, strip_subcircuits, subcircuits

TEXT = """* two levels
.subckt leaf a b vss
xq a b e vss npn13G2 Nx=1
xr e vss vss rppd w=1u l=1u
.ends leaf
.subckt pair in out vdd vss
xm out in vss vss sg13_lv_nmos w=1u l=0.13u
+ ad=1p as=1p
xl1 in mid vss leaf
xl2 mid out vss leaf $ second copy
.ends pair
"""
LEAVES = {"npn13g2": ("c", "b", "e", "bn"), "sg13_lv_nmos": ("d", "g", "s", "b")}


def test_flatten_names_nets_as_ngspice_does():
    blocks = subcircuits(TEXT)
    devices = flatten(blocks, "pair", LEAVES, prefix="x1.", nets={"in": "a", "out": "y", "vss": "0"},
                      ignore={"rppd"})
    assert [device[0] for device in devices] == ["x1.xm", "x1.xl1.xq", "x1.xl2.xq"]
    assert devices[0][2] == {"d": "y", "g": "a", "s": "0", "b": "0"}
    assert devices[1][2] == {"c": "a", "b": "x1.mid", "e": "x1.xl1.e", "bn": "0"}
    assert devices[2][2]["c"] == "x1.mid" and devices[2][2]["b"] == "y"


def test_flatten_fails_on_unknown_or_miswired_blocks():
    blocks = subcircuits(TEXT)
    with pytest.raises(NetlistError):
        flatten(blocks, "pair", LEAVES)
    with pytest.raises(NetlistError):
        flatten(subcircuits(TEXT.replace("xl2 mid out vss leaf", "xl2 mid vss leaf")), "pair", LEAVES,
                ignore={"rppd"})
    with pytest.raises(NetlistError):
        subcircuits(".subckt a x\n.subckt b y\n.ends b\n.ends a\n")
    with pytest.raises(NetlistError):
        subcircuits(".subckt a x\nr1 x 0 1\n")


def test_keep_and_strip_are_complements():
    kept = keep_subcircuits(TEXT, {"leaf"})
    stripped = strip_subcircuits(TEXT, {"leaf"})
    assert set(subcircuits(kept)) == {"leaf"}
    assert set(subcircuits(stripped)) == {"pair"}
    assert "* two levels" in stripped and "* two levels" not in kept
