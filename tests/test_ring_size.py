"""Size of the replica ring"""

import pathlib
import re

RING = pathlib.Path(__file__).resolve().parents[1] / "spice" / "ring.sp"
MOSFET = re.compile(r"sky130_fd_pr__[np]fet_")
MOSFET_LIMIT = 120


def subcircuits(text):
    """Map each subcircuit name to its element lines."""
    bodies = {}
    name = None
    for line in text.splitlines():
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            name = words[1]
            bodies[name] = []
        elif words[0].lower() == ".ends":
            name = None
        elif name is not None:
            bodies[name].append(words)
    return bodies


def count_mosfets(bodies, name):
    """Count the MOSFETs below one subcircuit, through its instances."""
    total = 0
    for words in bodies[name]:
        if not words[0].lower().startswith("x"):
            continue
        model = next((word for word in words[1:] if "=" not in word and word in bodies), None)
        if model is not None:
            total += count_mosfets(bodies, model)
        elif any(MOSFET.match(word) for word in words):
            total += 1
    return total


def test_ring_has_at_most_120_mosfets():
    bodies = subcircuits(RING.read_text())
    count = count_mosfets(bodies, "ring")
    print(f"ring MOSFETs: {count}")
    assert 0 < count <= MOSFET_LIMIT


def test_counter_sees_through_hierarchy():
    text = """.subckt leaf a b
x1 a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
x2 a b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1
.ends
.subckt top a b
xa a b leaf
xb a b leaf
xc a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
xcap a b sky130_fd_pr__cap_mim_m3_1 w=1 l=1
.ends
"""
    assert count_mosfets(subcircuits(text), "top") == 5
