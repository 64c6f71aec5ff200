"""The cascode PA core: Q1 and Q2 stacked in a ptap ring, the input side (CIN, RT, C1), C2 at Q2's base,
CPA on VPA, and the output damping (RD and the RS-CS snubber)."""

import math

from .. import kit, route
from ..cell import Cell
from ..checks import current as paths
from ..primitives.guard_ring import draw_ring
from ..primitives.hbt_array import hbt_array
from ..primitives.mim_array import mim_array
from ..primitives.rppd_array import rppd_array

# Greatest DC current of each transistor terminal at full drive (+8 dBm available, 2.44 GHz) over the
# corners and time steps of the schematic runs in doc/pa_currents.md; straps and vias are drawn for
# MARGIN times these. Q1's collectors and Q2's emitters both carry the MID current.
FULL_DRIVE_MA = {"Q1/E": 44.4572, "Q1/C": 42.6310, "Q1/B": 3.7076,
                 "Q2/E": 42.6310, "Q2/C": 38.8964, "Q2/B": 14.9603}
MARGIN = 1.25

# Greatest RMS current of each terminal at full drive over the same runs (doc/pa_currents.md, last table), whole
# transistors. The current check prints these beside the held DC current and does not hold them. The probe run of
# doc/pa_sp.md at ws gave 16.3 mA through CIN and the B1 stack and 10.9 mA into Q1's base, both below the B1
# figure here, so the B1 strap and the B1 drop keep Q1's base figure.
FULL_DRIVE_RMS_MA = {"Q1/E": 61.7146, "Q1/C": 56.6248, "Q1/B": 19.2648,
                     "Q2/E": 56.6248, "Q2/C": 53.5973, "Q2/B": 50.2395}

# Q2's base current at full drive does not settle as the time step shrinks, so the PCell's base
# fingers are judged but filed under the open strap check until pa_tran gives that current
BASE_FINGERS_OPEN = "unbuilt:check:strap_current"
RING_WIDTH = 2.0    # wide enough for the via stack that ties the ring to GND
RING_MARGIN = 1.0
CAP_SPACING = 10.0  # from the ring to each MIM array
CHANNEL = 30.0      # between the top row and the input row, for B1, RT and VT
STRAP = 3.0         # Metal2 width of B1 and VT outside the arrays, for MARGIN times Q1's base current

# RMS currents of RT, of the snubber's RS and of RD at full drive (ws, 2.44 GHz, +8 dBm available, doc/pa_sp.md).
# RT's and RS's segments are held to MARGIN times theirs as if they were DC, which also covers Q1's DC base
# current in RT. The RFOUT stack is held to MARGIN times the sum of RS's and RD's, the SN stack to RS's.
RT_RMS_MA = 8.68
RS_RMS_MA = 5.70
RD_RMS_MA = 0.135


def pa_core(name="pa_core"):
    cell = Cell(name, ["RFIN", "VT", "VB2", "RFOUT", "VPA", "GND"])

    # DEVICES
    def sizing(transistor):
        main = MARGIN * max(FULL_DRIVE_MA[f"{transistor}/C"], FULL_DRIVE_MA[f"{transistor}/E"])
        return kit.snap(main), kit.snap(MARGIN * FULL_DRIVE_MA[f"{transistor}/B"])

    q1_main, q1_base = sizing("Q1")
    q2_main, q2_base_current = sizing("Q2")
    q1 = hbt_array("npn13G2v", nx=4, count=4, le=5.0, current_ma=q1_main, base_current_ma=q1_base,
                   emitter_metal="TopMetal1", collector_metal="TopMetal1", base_metal="Metal2", name="pa_q1")
    q2 = hbt_array("npn13G2v", nx=4, count=4, le=5.0, current_ma=q2_main, base_current_ma=q2_base_current,
                   emitter_metal="TopMetal1", collector_metal="TopMetal2", base_metal="Metal2", name="pa_q2")
    c2 = mim_array(units=16, unit=30.0, name="pa_c2")
    cpa = mim_array(units=16, unit=29.0, name="pa_cpa")
    mim16 = mim_array(units=16, unit=30.0, name="pa_mim16")
    cs = mim_array(units=1, unit=8.0, name="pa_cs")
    rt = rppd_array(w=4.0, l=2.815, segments=4, mode="parallel", current_ma=kit.snap(MARGIN * RT_RMS_MA), name="pa_rt")
    rs = rppd_array(w=4.0, l=5.9, segments=4, mode="parallel", current_ma=kit.snap(MARGIN * RS_RMS_MA), name="pa_rs")
    rd = rppd_array(w=1.0, l=4.595, segments=8, mode="series", current_ma=0.5, name="pa_rd")  # 3.7 times RD_RMS_MA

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
    tie = ((rx0, q1_emitter[0][1]), (rx0 + RING_WIDTH, q1_emitter[1][1]))
    route.via_stack(cell, tie, "Metal1", "TopMetal1")
    cell.pin("GND", "TopMetal1", ((rx0 - CAP_SPACING + 2.0, gnd[0][1]), (rx0 - 2.0, gnd[1][1])))

    # B1 out to the left on Metal2
    b1 = ((rx0 - CAP_SPACING + 2.0, q1_base[0][1]), (q1_base[0][0] + 1.0, q1_base[1][1]))
    cell.rect(kit.METAL2, b1)
    cell.label("B1", "Metal2", ((b1[0][0], b1[0][1]), (rx0 - 2.0, b1[1][1])))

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

    # INPUT ROWS below the ring: CIN twice, then C1 three times, on one pitch from CPA's left edge
    (mw0, mh0), (mw1, mh1) = mim16.bbox()
    pitch = kit.snap(mw1 - mw0 + CAP_SPACING)
    row2 = kit.snap(ry0 - CHANNEL - mh1)
    row3 = kit.snap(row2 - CAP_SPACING - (mh1 - mh0))
    left = kit.snap(cpa_at[0] + cw0 - mw0)
    slots = {"CIN1": (0, row2), "CIN2": (1, row2), "C1A": (2, row2), "C1B": (2, row3), "C1C": (1, row3)}
    at = {key: (kit.snap(left + column * pitch), y) for key, (column, y) in slots.items()}
    for key in ("CIN1", "CIN2"):
        cell.instance(key, mim16, ["B1", "RFIN"], at=at[key])
    for key in ("C1A", "C1B", "C1C"):
        cell.instance(key, mim16, ["GND", "VT"], at=at[key])
    top = {key: moved(mim16.plates["PLUS"], at[key]) for key in at}
    sheet = {key: moved(mim16.plates["MINUS"], at[key]) for key in at}

    def bridge(layer, first, second, plates, width=20.0):
        """LAYER across the gap from one array's plate to its neighbour's, WIDTH um wide."""
        (ax0, ay0), (ax1, ay1) = plates[first]
        (bx0, by0), (bx1, by1) = plates[second]
        if abs(ay0 - by0) < 1e-6:
            x0, x1 = min(ax1, bx1) - 2.0, max(ax0, bx0) + 2.0
            y = (ay0 + ay1) / 2
            cell.rect(layer, ((x0, y - width / 2), (x1, y + width / 2)))
        else:
            y0, y1 = min(ay1, by1) - 2.0, max(ay0, by0) + 2.0
            x = (ax0 + ax1) / 2
            cell.rect(layer, ((x - width / 2, y0), (x + width / 2, y1)))

    bridge(kit.TOPMETAL1, "CIN1", "CIN2", top)
    bridge(kit.METAL5, "CIN1", "CIN2", sheet)
    bridge(kit.TOPMETAL1, "C1A", "C1B", top)
    bridge(kit.METAL5, "C1A", "C1B", sheet)
    bridge(kit.TOPMETAL1, "C1B", "C1C", top)
    bridge(kit.METAL5, "C1B", "C1C", sheet)
    cell.pin("RFIN", "Metal5", moved(next(pin["box"] for pin in mim16.pins if pin["name"] == "MINUS"), at["CIN1"]))

    # C1 tops to GND through C2's top plate above
    (gx0, gy0), (gx1, gy1) = top["C1A"]
    reach_x0 = kit.snap(max(gx0, c2_top[0][0]) + 2.0)
    cell.rect(kit.TOPMETAL1, ((reach_x0, gy1 - 2.0), (reach_x0 + 20.0, c2_top[0][1] + 2.0)))

    # B1 down the gap to the channel, to RT's PLUS strap and over to the CIN tops
    b1_x0 = b1[0][0]
    b1_down = ((b1_x0, kit.snap(row2 + mh1 + 2.0)), (b1_x0 + STRAP, b1[1][1]))
    cell.rect(kit.METAL2, b1_down)
    b1_stack = ((b1_x0, b1_down[0][1]), (b1_x0 + STRAP, kit.snap(b1_down[0][1] + 4.0)))
    route.via_stack(cell, b1_stack, "Metal2", "TopMetal1", current_ma=MARGIN * FULL_DRIVE_MA["Q1/B"])
    (tx0, ty0), (tx1, ty1) = top["CIN1"]
    cell.rect(kit.TOPMETAL1, ((tx1 - 6.0, ty1 - 6.0), (b1_stack[1][0], b1_stack[1][1])))

    (px0, py0), (px1, py1) = rt.straps["PLUS"][1]
    rt_at = (kit.snap(b1_x0 + STRAP + 4.0 - px0), kit.snap(b1_stack[1][1] + 4.0 - py0))
    cell.instance("RT", rt, ["B1", "VT", "GND"], at=rt_at)
    rt_plus = moved(rt.straps["PLUS"][1], rt_at)
    rt_minus = moved(rt.straps["MINUS"][1], rt_at)
    cell.rect(kit.METAL2, ((b1_x0, rt_plus[0][1]), (rt_plus[0][0] + 1.0, rt_plus[1][1])))

    # VT from RT's MINUS strap along the channel, down to C1A's sheet on Metal5
    vt_y0 = rt_minus[0][1]
    (sx0, sy0), (sx1, sy1) = sheet["C1A"]
    vt = ((rt_minus[1][0] - 1.0, vt_y0), (kit.snap(sx0 + 10.0), kit.snap(vt_y0 + STRAP)))
    cell.rect(kit.METAL2, vt)
    vt_drop = ((kit.snap(sx0 + 4.0), kit.snap(sy1 - 2.5)), (kit.snap(sx0 + 10.0), vt[1][1]))
    cell.rect(kit.METAL2, vt_drop)
    route.via_stack(cell, ((vt_drop[0][0], vt_drop[0][1]), (vt_drop[1][0], kit.snap(sy1 - 0.5))),
                    "Metal2", "Metal5", current_ma=MARGIN * FULL_DRIVE_MA["Q1/B"])
    cell.pin("VT", "Metal2", ((kit.snap(rt_minus[1][0] + 2.0), vt_y0), (kit.snap(rt_minus[1][0] + 8.0), vt[1][1])))

    # OUTPUT DAMPING above the ring: RFOUT to VPA through RD, and to GND through CS and RS
    (qx0, qy0), (qx1, qy1) = q2_collector
    tab_x0 = kit.snap(qx0 + 20.0)
    stack_y0 = kit.snap(ry1 + 4.0)
    rfout_stack = ((tab_x0, stack_y0), (tab_x0 + 8.0, stack_y0 + 4.0))
    cell.rect(kit.TOPMETAL2, ((tab_x0, qy0), rfout_stack[1]))
    route.via_stack(cell, rfout_stack, "Metal2", "TopMetal2", current_ma=MARGIN * (RS_RMS_MA + RD_RMS_MA))

    (sw0, sh0), (sw1, sh1) = cs.bbox()
    cs_plate = cs.plates["PLUS"]
    cs_at = (kit.snap(rfout_stack[1][0] + 6.0 - sw0),
             kit.snap((rfout_stack[0][1] + rfout_stack[1][1]) / 2 - (cs_plate[0][1] + cs_plate[1][1]) / 2))
    cell.instance("CS", cs, ["RFOUT", "SN"], at=cs_at)
    cs_top = moved(cs_plate, cs_at)
    cs_sheet = moved(cs.plates["MINUS"], cs_at)
    cell.rect(kit.TOPMETAL1, (rfout_stack[0], (cs_top[0][0] + 2.0, rfout_stack[1][1])))
    sn_stack = ((kit.snap(cs_sheet[1][0] - 2.5), kit.snap(cs_sheet[0][1] + 0.5)),
                (kit.snap(cs_sheet[1][0] - 0.5), kit.snap(cs_sheet[1][1] - 0.5)))
    route.via_stack(cell, sn_stack, "Metal2", "Metal5", current_ma=MARGIN * RS_RMS_MA)

    # RS flipped, so that its MINUS strap lies on the ring's top side and its PLUS strap faces up
    (rsx0, rsy0), (rsx1, rsy1) = rs.straps["MINUS"][1]
    rs_at = (kit.snap(sn_stack[1][0] + 4.0 - rsx0), kit.snap(ry1 - 1.0 + rsy1))
    cell.instance("RS", rs, ["SN", "GND", "GND"], at=rs_at, x_reflection=True)
    rs_minus = ((rs_at[0] + rsx0, rs_at[1] - rsy1), (rs_at[0] + rsx1, rs_at[1] - rsy0))
    cell.rect(kit.METAL1, ((rs_minus[0][0], ry1 - RING_WIDTH), rs_minus[1]))
    (rpx0, rpy0), (rpx1, rpy1) = rs.straps["PLUS"][1]
    rs_plus = ((rs_at[0] + rpx0, rs_at[1] - rpy1), (rs_at[0] + rpx1, rs_at[1] - rpy0))
    cell.rect(kit.METAL2, ((sn_stack[0][0], rs_plus[0][1]), (rs_plus[0][0] + 1.0, rs_plus[1][1])))
    cell.rect(kit.METAL2, (sn_stack[0], (sn_stack[1][0], max(rs_plus[1][1], sn_stack[1][1]))))
    cell.label("SN", "Metal2", sn_stack)

    # RD mirrored left to right, PLUS beside the RFOUT stack and MINUS towards CPA
    (dpx0, dpy0), (dpx1, dpy1) = rd.straps["PLUS"][1]
    rd_at = (kit.snap(rfout_stack[0][0] - 4.0 + dpx0), kit.snap(rfout_stack[1][1] + 4.0 - dpy0))
    cell.instance("RD", rd, ["RFOUT", "VPA", "GND"], at=rd_at, rotation=math.pi, x_reflection=True)
    rd_plus = ((rd_at[0] - dpx1, rd_at[1] + dpy0), (rd_at[0] - dpx0, rd_at[1] + dpy1))
    (dmx0, dmy0), (dmx1, dmy1) = rd.straps["MINUS"][1]
    rd_minus = ((rd_at[0] - dmx1, rd_at[1] + dmy0), (rd_at[0] - dmx0, rd_at[1] + dmy1))
    cell.rect(kit.METAL2, ((rd_plus[0][0], rfout_stack[0][1]), (rfout_stack[0][0] + 1.0, rd_plus[1][1])))
    route.via_stack(cell, rd_plus, "Metal1", "Metal2")
    # The MINUS pad lies below the last segment, so VPA leaves it on Metal2 over the array
    route.via_stack(cell, rd_minus, "Metal1", "Metal2")
    (_, _), (_, rd_y1) = moved(rd.bbox(), rd_at)
    vpa_y = kit.snap(rd_y1 + 4.0)
    cell.rect(kit.METAL2, (rd_minus[0], (rd_minus[1][0], vpa_y + STRAP)))
    (cx0, cy0), (cx1, cy1) = moved(cpa.plates["MINUS"], cpa_at)
    vpa_run = ((kit.snap(cx1 - 2.5), vpa_y), (rd_minus[1][0], vpa_y + STRAP))
    cell.rect(kit.METAL2, vpa_run)
    route.via_stack(cell, ((kit.snap(cx1 - 2.5), vpa_y), (kit.snap(cx1 - 0.5), vpa_y + STRAP)), "Metal2", "Metal5")

    # CURRENT PATHS of the block and its transistors, held at MARGIN times the full-drive currents
    pin_x = rx0 - 2.0
    gnd_run = ((pin_x, gnd[0][1]), (q1_emitter[0][0], gnd[1][1]))
    b1_run = ((pin_x, b1[0][1]), (q1_base[0][0], b1[1][1]))
    vb2_run = ((q2_base[1][0], vb2[0][1]), (rx1 + 2.0, vb2[1][1]))
    own = [("GND bar", "Q1/E", "TopMetal1", gnd_run, "x", "gnd_strap"),
           ("MID plate", "Q1/C", "TopMetal1", mid, "y", "mid_plate"),
           ("B1 strap", "Q1/B", "Metal2", b1_run, "x", "b1_strap"),
           ("VB2 strap", "Q2/B", "Metal2", vb2_run, "x", "vb2_strap"),
           ("B1 drop", "Q1/B", "Metal2", b1_down, "y", "b1_strap"),
           ("VT strap", "Q1/B", "Metal2", vt, "x", "vt_strap")]
    cell.paths = paths.moved(q1.paths, prefix="Q1") + paths.moved(q2.paths, dy=rise, prefix="Q2")
    for entry in cell.paths:
        if entry["terminal"] == "Q2/B" and entry["group"] == "base_path":
            entry["listed_as"] = BASE_FINGERS_OPEN
    for label, terminal, metal, box, axis, group in own:
        cell.paths.append(paths.item("run", label, terminal, 1.0, group, "sized", metal=metal,
                                     box=[list(point) for point in box], axis=axis))
    # Q1's DC base current reaches VT through RT, but the VT strap's RMS is RT's own
    next(entry for entry in cell.paths if entry["group"] == "vt_strap")["rms"] = "RT"
    cell.currents = {f"{name}/{terminal}": part.currents[terminal]
                     for name, part in (("Q1", q1), ("Q2", q2)) for terminal in ("C", "E", "B")}
    cell.required = dict(FULL_DRIVE_MA)
    cell.margin = MARGIN
    cell.rms = dict(FULL_DRIVE_RMS_MA, RT=RT_RMS_MA)
    cell.series = _series(q1, q2, rise, mid, {"E": gnd_run, "B": b1_run}, vb2_run)

    cell.parts = {"q1": q1, "q2": q2, "c2": c2, "cpa": cpa, "cin": mim16, "cs": cs, "rt": rt, "rs": rs, "rd": rd,
                  "ring": ((rx0, ry0), (rx1, ry1))}
    return cell


def _ladder(part, terminal, index, exit, dy=0.0):
    """Segments of a strap from device INDEX to the exit end, each weighted by the devices whose current it carries.

    With equal device currents the weighted sum gives each device's own drop exactly.
    """
    metal, ((x0, y0), (x1, y1)) = part.straps[terminal]
    centres = part.centres
    count = len(centres)
    pieces = []
    if exit == "left":
        pieces = [((centres[j - 1], centres[j]), count - j) for j in range(1, index + 1)]
        pieces.append(((x0, centres[0]), count))
    else:
        pieces = [((centres[j], centres[j + 1]), j + 1) for j in range(index, count - 1)]
        pieces.append(((centres[-1], x1), count))
    return [dict(paths.item("run", f"{terminal} strap {low:.2f} to {high:.2f}", terminal, 1.0, "series", "sized",
                            metal=metal, box=[[low, y0 + dy], [high, y1 + dy]], axis="x"), weight=weight)
            for (low, high), weight in pieces]


def _to_plate(part, index, plate, dy):
    """Emitter strap of a Q2 device beyond the ends of the MID plate, from the device to the plate's nearer end."""
    metal, ((_, y0), (_, y1)) = part.straps["E"]
    centres = part.centres
    centre = centres[index]
    if centre > plate[1]:
        stops = [plate[1]] + [x for x in centres if plate[1] < x <= centre]
        pieces = [((low, high), sum(x >= high for x in centres)) for low, high in zip(stops, stops[1:])]
    elif centre < plate[0]:
        stops = [x for x in centres if centre <= x < plate[0]] + [plate[0]]
        pieces = [((low, high), sum(x <= low for x in centres)) for low, high in zip(stops, stops[1:])]
    else:
        return []
    return [dict(paths.item("run", f"E strap {low:.2f} to {high:.2f}", "E", 1.0, "series", "sized",
                            metal=metal, box=[[low, y0 + dy], [high, y1 + dy]], axis="x"), weight=weight)
            for (low, high), weight in pieces]


def _series(q1, q2, rise, mid, q1_runs, vb2_run):
    """Wiring of every device terminal out to its port, as series elements that the check turns into ohms.

    Q1's emitter and base leave at the left end of their straps (the GND pin and the B1 net), Q2's base at the right
    (VB2 pin). RFOUT covers Q2's whole collector strap; its current is taken to leave at the left end.
    MID is shared: each Q1 collector takes half of the plate column over it, and each Q2 emitter the other half of
    the column nearest to it. A Q2 device beyond the plate's ends reaches it along its own emitter strap.
    """
    series = {}
    q1_count, q2_count = len(q1.centres), len(q2.centres)

    def run(label, metal, box, axis, weight):
        return dict(paths.item("run", label, "series", 1.0, "series", "sized", metal=metal,
                               box=[list(point) for point in box], axis=axis), weight=weight)

    pitch = q1.devices["pitch"]
    columns = [((centre - pitch / 2, mid[0][1]), (centre + pitch / 2, mid[1][1])) for centre in q1.centres]
    for index in range(q1_count):
        half_mid = run(f"MID plate over device {index + 1}", "TopMetal1", columns[index], "y", 0.5)
        series[f"Q1/E/{index}"] = (q1.series[f"E/{index}"] + _ladder(q1, "E", index, "left")
                                   + [run("GND bar", "TopMetal1", q1_runs["E"], "x", q1_count)])
        series[f"Q1/B/{index}"] = (q1.series[f"B/{index}"] + _ladder(q1, "B", index, "left")
                                   + [run("B1 strap", "Metal2", q1_runs["B"], "x", q1_count)])
        series[f"Q1/C/{index}"] = q1.series[f"C/{index}"] + [half_mid]

    # each column carries the current of the Q1 device below it, q2_count / q1_count Q2 devices' worth
    plate = (mid[0][0], mid[1][0])
    for index, centre in enumerate(q2.centres):
        below = min(range(q1_count), key=lambda column: abs(q1.centres[column] - centre))
        share = 0.5 * q2_count / q1_count
        half_mid = run(f"MID plate over device {below + 1}", "TopMetal1", columns[below], "y", share)
        series[f"Q2/E/{index}"] = (paths.moved(q2.series[f"E/{index}"], dy=rise) + _to_plate(q2, index, plate, rise)
                                   + [half_mid])
        series[f"Q2/C/{index}"] = paths.moved(q2.series[f"C/{index}"], dy=rise) + _ladder(q2, "C", index, "left", rise)
        series[f"Q2/B/{index}"] = (paths.moved(q2.series[f"B/{index}"], dy=rise) + _ladder(q2, "B", index, "right", rise)
                                   + [run("VB2 strap", "Metal2", vb2_run, "x", q2_count)])
    return series
