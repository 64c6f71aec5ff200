"""The bias generator of the PA core: bandgap reference, replica loop with the VT buffer, and the VB2 buffer.

Only the netlist is built here; every device comes from a primitive, so the layout can place the same cells.
"""

from ..cell import Cell
from ..primitives.hbt_array import hbt_array
from ..primitives.mim_array import mim_array
from ..primitives.mirror import mirror
from ..primitives.mos_pair import mos_pair
from ..primitives.rppd_array import rppd_array

PORTS = ["VDD33", "VPA", "VT", "VB2", "GND"]

# UNIT CURRENT SOURCE on PG, 25 uA at typ and 27 C (IU = VBG / RREF)
UNIT_W, UNIT_L = 10.0, 2.0

# RREF and ROFF segments, trimmed by simulation on the extracted core at typ and 27 C (bias_dc): RREF so that
# Q1 rests at 5.67 mA, ROFF so that VB2 sits at 1.400 V, the value that rests MID at 0.6185 V (doc/pa_sp.md)
RREF_L = 20.39
ROFF_L = 9.78
ROFF_SEGMENTS = 5

# REPLICA: one npn13G2v Nx 1 le 5 um against Q1's 16 emitters; 15 units of IU
REPLICA_UNITS = (1, 8, 7)   # nmos bias reference, then the replica's collector twice


def bias_gen(name="bias_gen"):
    cell = Cell(name, PORTS)
    cell.unpinned = set(PORTS)  # schematic only until the layout is drawn
    count = {}

    def place(prefix, child, nets):
        count[prefix] = count.get(prefix, 0) + 1
        cell.instance(f"{prefix}{count[prefix]}", child, nets)

    def pmos(w, l, units, fingers=1):
        return mirror("pmos", w=w, l=l, units=units, fingers=fingers)

    def nmos(w, l, units, fingers=1):
        return mirror("nmos", w=w, l=l, units=units, fingers=fingers)

    def npn(device, le):
        return hbt_array(device, nx=1, count=1, le=le, current_ma=1.0, base_current_ma=0.1,
                         emitter_metal="Metal3", collector_metal="Metal3", base_metal="Metal2")

    def resistor(w, l, segments):
        return rppd_array(w=w, l=l, segments=segments, mode="series", current_ma=0.1)

    _reference(cell, place, pmos, nmos, resistor)

    # NMOS BIAS LINE and the sinks it feeds: replica follower, VT, class-AB chain
    place("MP", pmos(UNIT_W, UNIT_L, REPLICA_UNITS), ["PG", "nb", "rc", "rc", "VDD33", "VDD33"])
    place("MN", nmos(4.0, 2.0, (1, 1, 8, 1)), ["nb", "nb", "vb1", "VT", "pgt", "GND", "GND"])

    # REPLICA LOOP
    # The follower drives the replica's base directly, so no large capacitor sits inside the loop; the loop
    # is compensated at the replica's collector.
    place("Q", npn("npn13G2v", 5.0), ["rc", "vb1", "GND", "GND"])
    place("MN", nmos(10.0, 1.0, (1,)), ["rc", "VDD33", "vb1", "GND"])
    place("C", mim_array(units=4, unit=30.0, columns=2), ["rc", "GND"])

    # VT BUFFER
    # VB1 reaches the OTA through an RC, which keeps the OTA's kickback off the replica's base.
    place("R", resistor(1.0, 10.0, 4), ["vb1", "vb1f", "GND"])
    place("C", mim_array(units=1, unit=25.0), ["vb1f", "GND"])
    _ota(cell, place, pmos, nmos, "t", fb="VT", ref="vb1f", out="ngt", stage2=4, miller_units=4)
    place("MN", nmos(10.0, 0.45, (4,), fingers=8), ["ngt", "VPA", "VT", "GND"])

    # VB2 REFERENCE: one VBE of a second replica plus IU x ROFF
    place("R", resistor(1.0, ROFF_L, ROFF_SEGMENTS), ["vref2", "d2", "GND"])
    place("Q", npn("npn13G2v", 5.0), ["d2", "d2", "GND", "GND"])

    # VB2 BUFFER
    # Class AB: the nmos follower has its drain on VPA, so Q2's base current comes from the PA supply, and the
    # pmos follower sinks. The diode pair MND/MPD sets the idle current at 16 and 8 times the chain current.
    _ota(cell, place, pmos, nmos, "b", fb="VB2", ref="vref2", out="ng", stage2=2, miller_units=3, extra="vref2")
    place("MN", nmos(10.0, 0.45, (1,), fingers=8), ["ng", "ng", "xab", "GND"])
    place("MP", pmos(10.0, 0.45, (1,), fingers=4), ["pgt", "pgt", "xab", "xab"])
    place("MN", nmos(10.0, 0.45, (16,), fingers=8), ["ng", "VPA", "VB2", "GND"])
    place("MP", pmos(10.0, 0.45, (8,), fingers=4), ["pgt", "GND", "VB2", "VB2"])
    return cell


def _ota(cell, place, pmos, nmos, tag, fb, ref, out, stage2, miller_units, extra=None):
    """Two-stage OTA with a pmos input pair; OUT falls when FB rises."""
    tail, a, b = f"tail{tag}", f"a{tag}", f"b{tag}"
    units = (2, 4, 2) if extra else (2, 4)
    nets = ["PG", tail, out] + ([extra] if extra else []) + ["VDD33", "VDD33"]
    place("MP", pmos(UNIT_W, UNIT_L, units), nets)
    place("MP", mos_pair("pmos", w=10.0, l=2.0, fingers=2), [a, fb, b, ref, tail, tail])
    place("MN", nmos(4.0, 2.0, (1, 1)), [a, a, b, "GND", "GND"])
    place("MN", nmos(4.0, 2.0, (stage2,)), [b, out, "GND", "GND"])
    place("C", mim_array(units=miller_units, unit=30.0), [out, b])


def _reference(cell, place, pmos, nmos, resistor):
    """Bandgap (one npn13G2 against eight), start-up, and the loop that forces VBG across RREF onto PG."""
    def diodes(count):
        return hbt_array("npn13G2", nx=1, count=count, le=0.9, current_ma=0.5, base_current_ma=0.05,
                         emitter_metal="Metal3", collector_metal="Metal3", base_metal="Metal2")

    # BANDGAP CORE
    place("Q", diodes(1), ["x", "x", "GND", "GND"])
    place("Q", diodes(8), ["z", "z", "GND", "GND"])
    place("R", resistor(2.0, 10.0, 2), ["y", "z", "GND"])      # R1, PTAT
    place("R", resistor(2.0, 8.2, 16), ["vbg", "x", "GND"])    # R2 of branch A
    place("R", resistor(2.0, 8.2, 16), ["vb", "y", "GND"])     # R2 of branch B
    place("MP", pmos(4.0, 5.0, (1, 4, 4)), ["pb", "t", "vbg", "vb", "VDD33", "VDD33"])

    # TAIL BIAS from VDD33 through RB, never from the core, because a tail that grows with the core current
    # lets the loop hold a second state with VBG near VDD33
    place("R", resistor(0.5, 30.0, 16), ["VDD33", "nbr", "GND"])
    place("MN", nmos(2.0, 2.0, (1, 1, 1)), ["nbr", "nbr", "tail1", "tail2", "GND", "GND"])

    # BANDGAP OTA
    place("MN", mos_pair("nmos", w=10.0, l=2.0, fingers=2), ["o1", "vb", "pb", "vbg", "tail1", "GND"])
    place("MP", pmos(4.0, 4.0, (1, 1)), ["o1", "o1", "pb", "VDD33", "VDD33"])

    # START-UP: t stays low while the core is off, and the injector then feeds VBG
    place("MN", nmos(0.3, 5.0, (1,)), ["nbr", "t", "s1", "GND"])
    place("MN", nmos(0.3, 5.0, (1,)), ["nbr", "s1", "s2", "GND"])
    place("MN", nmos(0.3, 5.0, (1,)), ["nbr", "s2", "GND", "GND"])
    place("MP", pmos(0.3, 5.0, (1,)), ["t", "vbg", "VDD33", "VDD33"])

    # REFERENCE CURRENT LOOP
    place("MN", mos_pair("nmos", w=2.0, l=5.0, fingers=2), ["o2", "vr", "PG", "vbg", "tail2", "GND"])
    place("MP", pmos(2.0, 2.0, (1, 1)), ["o2", "o2", "PG", "VDD33", "VDD33"])
    place("MP", pmos(UNIT_W, UNIT_L, (1,)), ["PG", "vr", "VDD33", "VDD33"])
    place("C", mim_array(units=1, unit=30.0), ["PG", "VDD33"])
    place("R", resistor(2.0, RREF_L, 16), ["vr", "GND", "GND"])
