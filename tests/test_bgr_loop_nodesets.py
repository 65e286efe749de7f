"""Bandgap loop bench: its nodesets, their parameters and its node list agree.

The bench powers the macro up, then writes the last value of the k-th node of
its control list into parameter ns<k>, which the k-th nodeset reads. A node
out of step would hint one node with another's voltage.
"""
import os
import re

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCH = os.path.join(ROOT, "benches", "bgr_loop.sp")


def cards(text, keyword):
    """The words of a card and its + continuation lines."""
    lines = text.splitlines()
    for i, line in enumerate(lines):
        if line.lower().startswith(keyword):
            words = line.split()[1:]
            for more in lines[i + 1:]:
                if not more.startswith("+"):
                    break
                words += more[1:].split()
            return words
    raise ValueError(f"no {keyword} card")


def check(text):
    """Raise ValueError unless params, nodesets and the control's list agree."""
    params = cards(text, ".param ns1=")
    names = [p.split("=")[0] for p in params]
    if names != [f"ns{k}" for k in range(1, len(names) + 1)]:
        raise ValueError("parameters are not ns1, ns2, ... in order")
    sets = cards(text, ".nodeset")
    pairs = [re.fullmatch(r"v\(([^)]+)\)=\{(ns\d+)\}", s) for s in sets]
    if not all(pairs):
        raise ValueError("a nodeset is not v(node)={nsK}")
    if [p.group(2) for p in pairs] != names:
        raise ValueError("nodesets do not read ns1, ns2, ... in order")
    listed = []
    for line in text.splitlines():
        m = re.fullmatch(r"set nsl = \( (\$nsl )?(.*) \)", line)
        if m:
            if not m.group(1) and listed:
                raise ValueError("the list starts twice")
            listed += m.group(2).split()
    if listed != [p.group(1) for p in pairs]:
        raise ValueError("the control's list is not the nodesets' nodes in order")
    if len(set(listed)) != len(listed):
        raise ValueError("a node is listed twice")
    return listed


def bench():
    with open(BENCH) as f:
        return f.read()


def test_bench_agrees():
    nodes = check(bench())
    assert nodes[:2] == ["vrect", "vref"]
    assert "xlim.x1.k1" in nodes and "xb.xsu.cd" in nodes
    assert len(nodes) == 103


def test_swapped_nodeset_fails():
    text = bench().replace("v(vrect)={ns1} v(vref)={ns2}", "v(vrect)={ns2} v(vref)={ns1}")
    with pytest.raises(ValueError):
        check(text)


def test_swapped_list_fails():
    text = bench().replace("set nsl = ( vrect vref ", "set nsl = ( vref vrect ")
    with pytest.raises(ValueError):
        check(text)


def test_missing_parameter_fails():
    text = bench().replace(" ns103=0", "")
    with pytest.raises(ValueError):
        check(text)


def test_no_nodeset_fails():
    text = "\n".join(l for l in bench().splitlines() if not l.startswith((".nodeset", "+ v(")))
    with pytest.raises(ValueError):
        check(text)
