"""The cascode PA core: Q1 and Q2 stacked, C2 at Q2's base, CPA on VPA, a ptap ring around the HBTs."""

from .. import kit, route
from ..cell import Cell
from ..primitives.guard_ring import draw_ring
from ..primitives.hbt_array import hbt_array
from ..primitives.mim_array import mim_array

# Q1 draws about 43 mA DC at full drive with le 5 um (design review R7), so the emitter of Q1,
# the MID path and the collector of Q2 are sized for 50 mA until pa_tran prints its own currents.
STRAP_CURRENT_MA = 50.0
BASE_CURRENT_MA = 5.0
RING_WIDTH = 2.0    # wide enough for the via stack that ties the ring to GND
RING_MARGIN = 1.0
CAP_SPACING = 10.0  # from the ring to each MIM array


def pa_core(name="pa_core"):
    cell = Cell(name, ["B1", "VB2", "RFOUT", "VPA", "GND"])

    # DEVICES
    q1 = hbt_array("npn13G2v", nx=4, count=4, le=5.0, current_ma=STRAP_CURRENT_MA,
                   base_current_ma=BASE_CURRENT_MA, emitter_metal="TopMetal1",
                   collector_metal="TopMetal1", base_metal="Metal2", name="pa_q1")
    q2 = hbt_array("npn13G2v", nx=4, count=4, le=5.0, current_ma=STRAP_CURRENT_MA,
                   base_current_ma=BASE_CURRENT_MA, emitter_metal="TopMetal1",
                   collector_metal="TopMetal2", base_metal="Metal2", name="pa_q2")
    c2 = mim_array(units=16, unit=30.0, name="pa_c2")
    cpa = mim_array(units=16, unit=29.0, name="pa_cpa")

    # Q2 ABOVE Q1, base channel clear of Q1's collector channel
    q1_collector = q1.straps["C"][1]
    q2_base = q2.straps["B"][1]
    rise = kit.snap(q1_collector[1][1] + kit.WIDE_METAL_SPACE - q2_base[0][1])
    cell.instance("Q1", q1, ["MID", "B1", "GND", "GND"])
    cell.instance("Q2", q2, ["RFOUT", "VB2", "MID", "GND"], at=(0, rise))

    def moved(box, at):
        (x0, y0), (x1, y1) = box
        return ((x0 + at[0], y0 + at[1]), (x1 + at[0], y1 + at[1]))

    q1_emitter = q1.straps["E"][1]
    q1_base = q1.straps["B"][1]
    q2_emitter = moved(q2.straps["E"][1], (0, rise))
    q2_collector = moved(q2.straps["C"][1], (0, rise))
    q2_base = moved(q2_base, (0, rise))

    # MID: one TopMetal1 plate from Q1's collector channel to Q2's emitter strap
    mid = ((q1_collector[0][0], q1_collector[0][1]), (q1_collector[1][0], q2_emitter[1][1]))
    cell.rect(kit.TOPMETAL1, mid)
    route.check_strap(STRAP_CURRENT_MA, "TopMetal1", mid[1][0] - mid[0][0])
    cell.label("MID", "TopMetal1", q1_collector)

    # RING around both rows
    (ax0, ay0), (ax1, ay1) = q1.bbox()
    (bx0, by0), (bx1, by1) = q2.bbox()
    inner = ((kit.snap(min(ax0, bx0) - RING_MARGIN), kit.snap(ay0 - RING_MARGIN)),
             (kit.snap(max(ax1, bx1) + RING_MARGIN), kit.snap(by1 + rise + RING_MARGIN)))
    (rx0, ry0), (rx1, ry1) = draw_ring(cell, inner, RING_WIDTH)

    # CAPACITORS beside the ring, top plates on GND
    (cw0, ch0), (cw1, ch1) = cpa.bbox()
    cpa_at = (kit.snap(rx0 - CAP_SPACING - cw1), kit.snap(ry0 - ch0))
    cell.instance("CPA", cpa, ["GND", "VPA"], at=cpa_at)
    (dw0, dh0), (dw1, dh1) = c2.bbox()
    c2_at = (kit.snap(rx1 + CAP_SPACING - dw0), kit.snap(ry0 - dh0))
    cell.instance("C2", c2, ["GND", "VB2"], at=c2_at)
    cpa_top = moved(cpa.plates["PLUS"], cpa_at)
    c2_top = moved(c2.plates["PLUS"], c2_at)
    c2_bottom_left = c2.plates["MINUS"][0][0] + c2_at[0]

    # GND: Q1's emitter strap carried out to both top plates, and the ring tied to it
    gnd = ((cpa_top[1][0] - 2.0, q1_emitter[0][1]), (c2_top[0][0] + 2.0, q1_emitter[1][1]))
    cell.rect(kit.TOPMETAL1, gnd)
    route.check_strap(STRAP_CURRENT_MA, "TopMetal1", gnd[1][1] - gnd[0][1])
    tie = ((rx0, q1_emitter[0][1]), (rx0 + RING_WIDTH, q1_emitter[1][1]))
    route.via_stack(cell, tie, "Metal1", "TopMetal1")
    cell.pin("GND", "TopMetal1", ((rx0 - CAP_SPACING + 2.0, gnd[0][1]), (rx0 - 2.0, gnd[1][1])))

    # B1 out to the left on Metal2
    b1 = ((rx0 - CAP_SPACING + 2.0, q1_base[0][1]), (q1_base[0][0] + 1.0, q1_base[1][1]))
    cell.rect(kit.METAL2, b1)
    cell.pin("B1", "Metal2", ((b1[0][0], b1[0][1]), (rx0 - 2.0, b1[1][1])))

    # VB2 out to the right, down to C2's bottom plate on Metal5
    reach = kit.snap(c2_bottom_left + 2.5)
    vb2 = ((q2_base[1][0] - 1.0, q2_base[0][1]), (reach, q2_base[1][1]))
    cell.rect(kit.METAL2, vb2)
    route.via_stack(cell, ((c2_bottom_left + 0.3, q2_base[0][1]), (reach, q2_base[1][1])), "Metal2", "Metal5")
    cell.pin("VB2", "Metal2", ((rx1 + 2.0, vb2[0][1]), (rx1 + CAP_SPACING - 2.0, vb2[1][1])))

    # RFOUT and VPA
    cell.pin("RFOUT", "TopMetal2", q2_collector)
    minus = next(pin["box"] for pin in cpa.pins if pin["name"] == "MINUS")
    cell.pin("VPA", "Metal5", moved(minus, cpa_at))

    cell.parts = {"q1": q1, "q2": q2, "c2": c2, "cpa": cpa, "ring": ((rx0, ry0), (rx1, ry1))}
    return cell
