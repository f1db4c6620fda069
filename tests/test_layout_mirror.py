import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "extracted" / "amp.spice"
CASE = ROOT / "tests" / "cases" / "mirror_netlist.spice"

ABSOLUTE = 1e-15
RELATIVE = 0.05

# MIRROR PAIRS, EXTRACTED NAMES
PAIRS = {
    "inp": "inn",
    "outp": "outn",
    "senp": "senn",
    "vddp": "vddn",
    "xop_xp": "xop_xn",
    "xop_yp": "xop_yn",
    "xop_mp": "xop_mn",
    "xop_cap_ap": "xop_cap_an",
    "xop_cap_bp": "xop_cap_bn",
    "xcm_refp_top": "xcm_refn_top",
    "xcm_refp_bottom": "xcm_refn_bottom",
    "vrefp": "vrefn",
}
for node in ("top", "bottom", "gate", "control", "onb", "upmid"):
    PAIRS[f"xcm_xbop_{node}"] = f"xcm_xbon_{node}"

# The vrefp switch of the CMFB is a bootswitch and the vrefn one a single nfet, so the
# bootswitch's inner nets have no mirror.
UNPAIRED = re.compile(r"^xcm_xbrp_\w+$")

SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([afpnum]?)", text.lower())
    if not match:
        raise ValueError(f"unreadable capacitance {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def wiring(text):
    """Wiring capacitors of an extracted netlist, summed per unordered pair of nets."""
    caps = {}
    for line in text.splitlines():
        if not line[:1].upper() == "C":
            continue
        fields = line.split()
        if len(fields) != 4:
            raise ValueError(f"unreadable capacitor line {line!r}")
        a, b = sorted(fields[1:3])
        caps[a, b] = caps.get((a, b), 0.0) + value(fields[3])
    if not caps:
        raise ValueError("no wiring capacitors in the netlist")
    return caps


def mirror(net):
    for p, n in PAIRS.items():
        if net == p:
            return n
        if net == n:
            return p
    return net


def mismatches(caps, pairs=None):
    """Mirror pairs whose total, or coupling to any other net, differs by more than 1 fF or 5 %."""
    def coupling(a, b):
        return caps.get(tuple(sorted((a, b))), 0.0)

    def total(net):
        return sum(c for pair, c in caps.items() if net in pair and not UNPAIRED.match(mirror_other(pair, net)))

    nets = {net for pair in caps for net in pair}
    out = []
    for p, n in (pairs or PAIRS).items():
        checks = [("total", total(p), total(n)), (n, coupling(p, n), coupling(n, p))]
        for other in sorted(nets - {p, n}):
            if not UNPAIRED.match(other):
                checks.append((other, coupling(p, other), coupling(n, mirror(other))))
        for other, cp, cn in checks:
            if abs(cp - cn) > max(ABSOLUTE, RELATIVE * max(cp, cn)):
                out.append((p, n, other, cp, cn))
    return out


def mirror_other(pair, net):
    return pair[1] if pair[0] == net else pair[0]


@pytest.fixture(scope="module")
def extracted():
    assert NETLIST.is_file(), f"{NETLIST} is missing: run make layout and signoff extract signoff/amp.toml amp"
    return wiring(NETLIST.read_text())


# PARSER

def test_parser_sums_both_orders():
    caps = wiring(CASE.read_text())
    assert caps["vss", "xop_xp"] == pytest.approx(2.1e-14)
    assert caps["vss", "xcm_refn_top"] == pytest.approx(26.8e-15)


def test_parser_finds_the_unequal_pair():
    found = {(p, other) for p, _, other, _, _ in mismatches(wiring(CASE.read_text()))}
    assert ("xcm_refp_top", "total") in found
    assert ("xcm_refp_top", "vss") in found
    assert not any(p == "xop_xp" for p, _ in found)


def test_parser_refuses_a_bad_line():
    with pytest.raises(ValueError):
        wiring("Cw0 a b\n")
    with pytest.raises(ValueError):
        wiring("Cw0 a b 3x\n")
    with pytest.raises(ValueError):
        wiring("* nothing here\n")


# EXTRACTED AMP

def test_every_pair_is_extracted(extracted):
    nets = {net for pair in extracted for net in pair}
    missing = [net for pair in PAIRS.items() for net in pair if net not in nets]
    assert not missing


# The vrefp switch is a bootswitch, whose b riser runs beside its p2 riser inside the cell, and the
# vrefn switch in the mirrored slot is a single nfet in a ring of its own.
UNEQUAL_SWITCHES = pytest.mark.xfail(strict=True, reason="the vrefp and vrefn switches of the CMFB are different "
                                     "circuits, so their nets differ to p2 and vss")


@pytest.mark.parametrize("p", [pytest.param(p, marks=UNEQUAL_SWITCHES) if p in ("xcm_refp_bottom", "vrefp") else p
                               for p in PAIRS])
def test_mirror_pair_agrees(extracted, p):
    lines = [f"{p}/{n} to {other}: {cp * 1e15:.2f} fF against {cn * 1e15:.2f} fF"
             for p, n, other, cp, cn in mismatches(extracted, {p: PAIRS[p]})]
    assert not lines, "\n".join(lines)
