"""Deep n-well net check: known answers and bad input."""
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))
import dnw_net  # noqa: E402

CASE = os.path.join(ROOT, "tests", "cases", "dnw_flat.ext")

TECH = """
extract
 style ngspice variants (),(orig)
  resist allwell 1200
  resist dnwell,pwell 3000
  resist poly 48
end
"""


def ext_text():
    with open(CASE) as f:
        return f.read()


def test_class_of_deep_nwell():
    assert dnw_net.dnwell_class(TECH) == 1


def test_class_missing():
    with pytest.raises(dnw_net.CheckError):
        dnw_net.dnwell_class("tech\nend\n")
    with pytest.raises(dnw_net.CheckError):
        dnw_net.dnwell_class(TECH.replace("dnwell,pwell", "pwell"))


def test_well_on_vrect():
    nets = dnw_net.dnwell_nets(ext_text(), 1)
    assert nets == {"VRECT"}
    assert dnw_net.verdict(nets) is None


def test_other_class_is_not_read():
    # class 0 holds the p-wells' area, not the deep n-well's
    assert dnw_net.dnwell_nets(ext_text(), 0) == {"S1", "S2"}


def test_ring_on_another_net():
    text = ext_text().replace('node "S2" 40 1800 10 10 pwell 350000 2400 0 0',
                              'node "S2" 40 1800 10 10 pwell 350000 2400 800 60')
    nets = dnw_net.dnwell_nets(text, 1)
    assert nets == {"VRECT", "S2"}
    assert "S2, VRECT, not VRECT" in dnw_net.verdict(nets)


def test_no_deep_nwell():
    text = ext_text().replace("4200000 9000", "0 0")
    nets = dnw_net.dnwell_nets(text, 1)
    assert nets == set()
    assert "no deep n-well" in dnw_net.verdict(nets)


def test_garbled_line_fails():
    with pytest.raises(dnw_net.CheckError):
        dnw_net.dnwell_nets('node "VRECT" 120 9500 0 0 dnwell 0\n', 1)
    with pytest.raises(dnw_net.CheckError):
        dnw_net.dnwell_nets('node "VRECT" 120 9500 0 0 dnwell 0 0 many 9000\n', 1)
