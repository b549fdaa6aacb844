# -----------------------------------------------------------------------------
# test_netlists.py    netlist comparison across two builds
# -----------------------------------------------------------------------------

import pytest

from benches import netlists

LEAF = """* two inverters
.subckt inv A Y VDD VSS
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W={wp} nf=1 m=1
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
+ m=1
.ends
"""

FLAT = """.subckt pair IN OUT VDD VSS
XMP1 mid IN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 m=1
XMN1 mid IN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
+ m=1
XMP2 OUT mid VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W={wp} nf=1 m=1
XMN2 OUT {gate} VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
C_mid mid VSS 0.3f m=1
.ends
"""

HIERARCHICAL = LEAF.format(wp="0.84") + """.subckt pair IN OUT VDD VSS
X1 IN mid VDD VSS inv
X2 mid OUT VDD VSS inv
C_mid mid VSS 0.3f m=1
.ends
"""


def test_same_devices_in_subcells():
    assert netlists.differences(FLAT.format(wp="0.84", gate="mid"), HIERARCHICAL, "pair") == []


def test_size_change_is_found():
    found = netlists.differences(FLAT.format(wp="0.84", gate="mid"),
                                 FLAT.format(wp="1.68", gate="mid"), "pair")
    assert len(found) == 2
    assert any("2 before, 1 after" in line for line in found)
    assert any("0 before, 1 after" in line for line in found)


def test_missing_device_is_found_both_ways():
    fewer = FLAT.format(wp="0.84", gate="mid").replace("C_mid mid VSS 0.3f m=1\n", "")
    assert netlists.differences(FLAT.format(wp="0.84", gate="mid"), fewer, "pair")
    assert netlists.differences(fewer, FLAT.format(wp="0.84", gate="mid"), "pair")


def test_named_net_moved_into_subcell():
    gone = netlists.gone_nets(FLAT.format(wp="0.84", gate="mid"), HIERARCHICAL, "pair")
    assert gone == []
    renamed = HIERARCHICAL.replace(" mid", " net3")
    assert netlists.gone_nets(FLAT.format(wp="0.84", gate="mid"), renamed, "pair") == ["mid"]


@pytest.mark.parametrize("text", [
    ".subckt pair A B\nXM1 A B C D sky130_fd_pr__nfet_01v8 W=1\n",
    "+ W=1\n.subckt pair A B\n.ends\n",
    ".subckt pair A B\nX1 A inv\n.ends\n.subckt inv A Y\n.ends\n",
    ".subckt pair A B\nQ1 A B A npn\n.ends\n",
])
def test_garbled_netlist_fails(text):
    with pytest.raises(netlists.NetlistError):
        netlists.differences(text, text, "pair")


def test_missing_top_fails():
    with pytest.raises(netlists.NetlistError):
        netlists.differences(HIERARCHICAL, HIERARCHICAL, "other")


def test_netgen_finds_a_moved_connection(tmp_path):
    old = tmp_path / "old.spice"
    new = tmp_path / "new.spice"
    old.write_text(FLAT.format(wp="0.84", gate="mid"))
    new.write_text(FLAT.format(wp="0.84", gate="IN"))
    assert netlists.differences(old.read_text(), new.read_text(), "pair") == []
    assert netlists.netgen_match(old, new, "pair", "/opt/pdk")[0] is False
    new.write_text(HIERARCHICAL)
    assert netlists.netgen_match(old, new, "pair", "/opt/pdk")[0] is True
