# ============================================================================
# rm_rings.py    drawn ring core from the kit's PCells
# ============================================================================
# Run as: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout
#         klayout -zz -r layout/rm_rings.py   (from the project root)
# Writes build/gds/CELL.gds for the three ring leaves and rm_rings.

import os

import pya

OUT = os.environ.get("GDS_DIR", "build/gds")
LIB = "SG13_dev"

# ----------------------------------------------------------------------------
# Layers (sg13g2.lyp)
# ----------------------------------------------------------------------------

ACTIV, POLY, CONT, NWELL, PSD, TGO = (1, 0), (5, 0), (6, 0), (31, 0), (14, 0), (44, 0)
M1, M2, M3, VIA1, VIA2 = (8, 0), (10, 0), (30, 0), (19, 0), (29, 0)
PIN = {M1: (8, 2), M2: (10, 2), M3: (30, 2)}
TEXT = {M1: (8, 25), M2: (10, 25), M3: (30, 25)}

# ----------------------------------------------------------------------------
# Sizes in um
# ----------------------------------------------------------------------------

PTAP_W     = 0.78   # ptap1 default width; the vss rail covers it
NTAP_W     = 1.00   # a narrower ntap1 breaks NBL.a
N_ABOVE    = 1.00   # tie to nmos Activ: TGO.b 0.27 beyond the hv gate oxide
P_BELOW    = 1.00   # pmos Activ to ntap: NW.c1 0.62 plus TGO.b 0.27
TRACK      = 0.55   # channel track pitch: 0.30 pads at 0.25 space
STAGE_GAP  = 0.62   # Activ space between stages, clear of M1 and pSD notches
HOLD_GAP   = 1.80   # lv hold clear of the hv ring's ThickGateOx
HV_OVER    = 0.62   # NWell and ThickGateOx beyond hv Activ (NW.c1, TGO)
PSD_OVER   = 0.40   # pSD beyond pmos Activ (pSD.i1)
WIRE       = 0.20   # routing width on M1 to M3
CUT        = 0.19   # via cut
PAD        = (0.21, 0.31)  # via landing: 0.01 side and 0.06 end enclosure
CONT_W     = 0.16
POLY_PAD   = 0.30   # contact plus 0.07 poly enclosure
RES_PITCH  = 1.40   # rppd rows: SalBlock and EXTBlock space of 0.42
R1_LEGS    = 5      # legs of one R1 resistor
RES_LEG    = 15.10  # a fifth of R1's 75.5 um resistor
GROUP_GAP  = 3.00   # leg pitch between resistor groups and to the dummies
R1_END_GAP = 1.10   # R1 row: room for the last output's drop before the dummy
TRACKS     = (-0.30, -1.40)  # R1 outputs b2 and b1 on Metal3 below the vss rail
FAR_DROP   = 0.70   # R1 output drop to its far head: half a leg pitch, nearer its own leg
LEG_TOP    = -1.55  # heads under the output channel, bodies below its low track
LEAF_GAP   = 1.80   # between leaves: separate wells on separate supplies
BUS_Y      = -1.50  # stop bus below the REF and R2 rows
STOP_X     = 0.35   # core's via stack on each leaf's stop pin


def dbu(value):
    return int(round(value * 1000))


def box(cell, layer, x1, y1, x2, y2):
    index = cell.layout().layer(*layer)
    cell.shapes(index).insert(pya.Box(dbu(min(x1, x2)), dbu(min(y1, y2)),
                                      dbu(max(x1, x2)), dbu(max(y1, y2))))


def hwire(cell, layer, x1, x2, y):
    box(cell, layer, x1, y - WIRE / 2, x2, y + WIRE / 2)


def vwire(cell, layer, x, y1, y2):
    box(cell, layer, x - WIRE / 2, y1, x + WIRE / 2, y2)


def via(cell, level, x, y, lower_vertical=True, upper_vertical=True):
    lower, cut, upper = (M1, VIA1, M2) if level == 1 else (M2, VIA2, M3)
    box(cell, cut, x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)
    for layer, vertical in ((lower, lower_vertical), (upper, upper_vertical)):
        w, h = PAD if vertical else PAD[::-1]
        box(cell, layer, x - w / 2, y - h / 2, x + w / 2, y + h / 2)


def pin(cell, layer, x1, y1, x2, y2, name):
    box(cell, PIN[layer], x1, y1, x2, y2)
    index = cell.layout().layer(*TEXT[layer])
    cell.shapes(index).insert(pya.Text(name, dbu((x1 + x2) / 2), dbu((y1 + y2) / 2)))


def place(cell, name, params, x, y, rotation=0, insert=True):
    """Place one PCell; return its shapes' boxes by layer in cell coordinates."""
    layout = cell.layout()
    device = layout.create_cell(name, LIB, params)
    trans = pya.DCplxTrans(1, rotation, False, x, y)
    if insert:
        cell.insert(pya.DCellInstArray(device.cell_index(), trans))
    boxes = {}
    for layer in (ACTIV, POLY, M1):
        region = pya.Region(device.begin_shapes_rec(layout.layer(*layer))).merged()
        boxes[layer] = sorted((p.bbox().to_dtype(0.001).transformed(trans) for p in region.each()),
                              key=lambda b: (b.left, b.bottom))
    return boxes


def gate_contact(cell, poly, y):
    """Poly contact at height y on a gate; return the centre of its M1 pad."""
    if poly.width() >= POLY_PAD:
        x = poly.center().x
    else:
        x = poly.left - 0.06 - CONT_W / 2   # beside a short gate, away from the drain
    box(cell, POLY, min(x - POLY_PAD / 2, poly.left), y - POLY_PAD / 2,
        max(x + POLY_PAD / 2, poly.right), y + POLY_PAD / 2)
    box(cell, CONT, x - CONT_W / 2, y - CONT_W / 2, x + CONT_W / 2, y + CONT_W / 2)
    box(cell, M1, x - POLY_PAD / 2, y - POLY_PAD / 2, x + POLY_PAD / 2, y + POLY_PAD / 2)
    return x


def join_gates(cell, polys, y):
    """A device's gate extended to height y, with a poly bar there for its contact."""
    for poly in polys:
        box(cell, POLY, poly.left, y, poly.right, poly.bottom if y < poly.bottom else poly.top)
    box(cell, POLY, polys[0].left, y - POLY_PAD / 2, polys[-1].right, y + POLY_PAD / 2)


# ----------------------------------------------------------------------------
# One ring row: hold, dummy, stages, dummy, between a vss and a vdd rail
# ----------------------------------------------------------------------------

def ring_row(cell, nmos, pmos, stages, hv, tie=True, gap=STAGE_GAP, start=1.0, end_gap=None, hold=None):
    n_name, p_name = ("nmosHV", "pmosHV") if hv else ("nmos", "pmos")
    probe = place(cell, n_name, nmos, 0, 0, insert=False)
    n_height = probe[ACTIV][-1].height()
    y_n = PTAP_W + N_ABOVE
    y_g = y_n + n_height + TRACK                  # inputs and nmos dummy gates
    y_r = y_g + TRACK                             # tap drops, first input
    y_d = y_r + TRACK                             # drain bridges
    y_p = y_d + TRACK                             # pmos dummy gates
    y_pmos = y_p + TRACK

    x = start
    hold = place(cell, "nmos", hold or {"w": "0.15u", "l": "0.13u", "ng": "1"}, x, y_n)
    x = hold[ACTIV][-1].right + HOLD_GAP
    columns = []
    for index in range(stages + 2):
        n = place(cell, n_name, nmos, x, y_n)
        p = place(cell, p_name, pmos, x, y_pmos)
        columns.append((n, p))
        step = gap if end_gap is None or 0 < index < stages else end_gap
        x = max(n[ACTIV][-1].right, p[ACTIV][-1].right) + step
    x_end = x - step + 1.0
    p_top = max(p[ACTIV][-1].top for _, p in columns)
    y_v = p_top + P_BELOW

    # rails and ties
    box(cell, M1, 0, 0, x_end, PTAP_W)
    if tie:
        place(cell, "ptap1", {"w": f"{PTAP_W}u", "l": f"{x_end - 0.4:.2f}u"}, x_end - 0.2, 0, 90)
    box(cell, M1, 0, y_v, x_end, y_v + NTAP_W)
    place(cell, "ntap1", {"w": f"{NTAP_W}u", "l": f"{x_end - 0.4:.2f}u"}, x_end - 0.2, y_v, 90)
    left = columns[0][1][ACTIV][-1].left
    right = columns[-1][1][ACTIV][-1].right
    box(cell, NWELL, left - HV_OVER, y_pmos - HV_OVER, right + HV_OVER, y_v + NTAP_W + 0.24)
    box(cell, PSD, left - PSD_OVER, y_pmos - PSD_OVER, right + PSD_OVER, p_top + PSD_OVER)
    if hv:
        box(cell, TGO, columns[0][0][ACTIV][-1].left - HV_OVER, y_n - HV_OVER,
            right + HV_OVER, p_top + HV_OVER)

    def down(m1, y):
        box(cell, M1, m1.left, y, m1.right, m1.bottom)

    def up(m1, y):
        box(cell, M1, m1.left, m1.top, m1.right, y)

    # dummies: every terminal on its rail
    for n, p in (columns[0], columns[-1]):
        for m1 in n[M1]:
            down(m1, PTAP_W / 2)
        for m1 in p[M1]:
            up(m1, y_v + NTAP_W / 2)
        for device, y in ((n, y_g), (p, y_p)):
            join_gates(cell, device[POLY], y)
            pad = gate_contact(cell, device[POLY][0], y)
            source = device[M1][0]
            box(cell, M1, source.left, min(y, source.bottom), source.right, max(y, source.top))
            hwire(cell, M1, source.left, pad, y)

    # stages: sources to rails, drains bridged at y_d, gates joined
    stage_list = columns[1:-1]
    for n, p in stage_list:
        down(n[M1][0], PTAP_W / 2)
        up(p[M1][0], y_v + NTAP_W / 2)
        up(n[M1][1], y_d + WIRE / 2)
        down(p[M1][1], y_d - WIRE / 2)
        hwire(cell, M1, min(n[M1][1].left, p[M1][1].left), max(n[M1][1].right, p[M1][1].right), y_d)
        left_x = max(n[POLY][0].left, p[POLY][0].left)
        right_x = min(n[POLY][0].right, p[POLY][0].right)
        box(cell, POLY, left_x, n[POLY][0].top, right_x, p[POLY][0].bottom)

    # hold: source to vss, drain up to the tap drop, gate is stop
    down(hold[M1][0], PTAP_W / 2)
    up(hold[M1][1], y_r)
    join_gates(cell, hold[POLY], y_g)
    stop_x = gate_contact(cell, hold[POLY][0], y_g)
    box(cell, M1, 0.2, y_g - POLY_PAD / 2, stop_x, y_g + POLY_PAD / 2)
    pin(cell, M1, 0.2, y_g - POLY_PAD / 2, 0.5, y_g + POLY_PAD / 2, "stop")

    # tap line above the vdd rail, clear of the stage inputs, where it would
    # couple into the last stage's input
    y_tap = y_v + NTAP_W + 0.6
    hold_drain = hold[M1][1].center().x
    last_drain = stage_list[-1][0][M1][1].center().x
    for x in (hold_drain, last_drain):
        via(cell, 1, x, y_r)
        vwire(cell, M2, x, y_r, y_tap)
    hwire(cell, M2, hold_drain - WIRE / 2, last_drain + WIRE / 2, y_tap)
    pin(cell, M2, last_drain - 0.6, y_tap - WIRE / 2, last_drain - 0.2, y_tap + WIRE / 2, "tap")
    pin(cell, M1, 0.2, 0, 1.0, PTAP_W, "vss")
    pin(cell, M1, 0.2, y_v, 1.0, y_v + NTAP_W, "vdd")

    return {"stages": stage_list, "y_g": y_g, "y_r": y_r, "y_d": y_d, "y_p": y_p, "y_v": y_v,
            "y_tap": y_tap, "width": x_end, "stop_x": STOP_X}


def inverter_chain(cell, row):
    """REF and R2: stage k drives stage k+1 on M1, the tap closes the ring on M2."""
    stages, y_g, y_r = row["stages"], row["y_g"], row["y_r"]
    for index, (n, _) in enumerate(stages):
        y = y_r if index == 0 else y_g
        pad = gate_contact(cell, n[POLY][0], y)
        if index == 0:
            via(cell, 1, pad, y_r)
            vwire(cell, M2, pad, y_r, row["y_tap"])
        else:
            hwire(cell, M1, stages[index - 1][0][M1][1].left, pad, y_g)


# ----------------------------------------------------------------------------
# Leaves
# ----------------------------------------------------------------------------

def ring_ref(layout):
    cell = layout.create_cell("rm_ring_ref")
    row = ring_row(cell, {"w": "0.5u", "l": "1u", "ng": "1"},
                   {"w": "1u", "l": "1u", "ng": "1"}, 5, False)
    inverter_chain(cell, row)
    return cell, row


def ring_r2(layout):
    cell = layout.create_cell("rm_ring_r2")
    row = ring_row(cell, {"w": "1u", "l": "0.54u", "ng": "1"},
                   {"w": "2u", "l": "0.50u", "ng": "1"}, 3, True)
    inverter_chain(cell, row)
    return cell, row


def ring_r1(layout):
    """Inverters above three groups of short rppd legs, a dummy leg at each end.

    Each 75.5 um resistor is five legs in series, strapped alternately at the
    near and far ends. The extraction leaves every leg body on a floating
    net, so a coupling between bodies loads nothing in the benches; the array
    is therefore drawn so that little such coupling exists. The five legs of
    one resistor sit side by side and swing nearly in phase. The groups
    follow the ring in the order b1..a2, tap..a1, b2..a3, so each group edge
    faces a node about 70 degrees away rather than an inverter's own output,
    and the groups and dummies lie a group gap apart. Each group ends below
    the gate that it drives, so the slow gate nodes carry only a short drop.
    An odd number of legs puts the other end, the driven one, at the far end:
    b2 and b1 run on two Metal3 tracks below the vss rail and tap from the
    tap line, and each drops on Metal2 beside its own first leg to its far
    head, nearer that leg than the previous group's last one.
    """
    cell = layout.create_cell("rm_ring_r1")
    pitch = (R1_LEGS - 1) * RES_PITCH + GROUP_GAP
    first_gate = GROUP_GAP + (R1_LEGS - 1) * RES_PITCH + 0.8   # dummy leg 0.35 in
    probe = place(cell, "nmos", {"w": "1.2u", "l": "0.13u", "ng": "1"}, 0, 0, insert=False)
    gate_offset = probe[POLY][0].left - 0.06 - CONT_W / 2
    column = probe[ACTIV][-1].width()
    hold_to_gate = column + HOLD_GAP + column + R1_END_GAP + gate_offset   # hold as wide
    row = ring_row(cell, {"w": "1.2u", "l": "0.13u", "ng": "1"},
                   {"w": "2.4u", "l": "0.13u", "ng": "1"}, 3, False,
                   gap=pitch - column, start=first_gate - hold_to_gate, end_gap=R1_END_GAP,
                   hold={"w": "0.6u", "l": "0.13u", "ng": "1"})
    stages, y_g = row["stages"], row["y_g"]
    gates = [gate_contact(cell, n[POLY][0], y_g) for n, _ in stages]

    # columns hold stage 2, 1, 3; group k ends below column k's gate
    groups = [[gate - (R1_LEGS - 1 - i) * RES_PITCH for i in range(R1_LEGS)] for gate in gates]
    dummies = [groups[0][0] - GROUP_GAP, groups[-1][-1] + GROUP_GAP]
    heads = {}
    for x in [x for group in groups for x in group] + dummies:
        leg = place(cell, "rppd", {"w": "0.5u", "l": f"{RES_LEG}u", "b": "0"},
                    x + 0.25, LEG_TOP, 180)
        heads[x] = sorted(leg[M1], key=lambda b: -b.top)
    width = max(row["width"], dummies[-1] + 0.8)

    # dummy legs shorted to vss along their length
    for x in dummies:
        near, far = heads[x]
        box(cell, M1, near.left, far.bottom, near.right, PTAP_W / 2)

    # series straps: near ends of legs 1-2, 3-4, far ends of 2-3, 4-5
    for group in groups:
        for index in range(R1_LEGS - 1):
            end = 0 if index % 2 == 0 else 1
            left, right = heads[group[index]][end], heads[group[index + 1]][end]
            box(cell, M1, left.left, left.bottom, right.right, left.top)

    # gates drop straight to the last leg of their group
    for group, gate in zip(groups, gates):
        y_head = heads[group[-1]][0].center().y
        via(cell, 1, gate, y_g)
        vwire(cell, M2, gate, y_head, y_g)
        via(cell, 1, gate, y_head)

    # outputs b2 and b1 drop beside their gate and run below the rail, b2
    # high and b1 low, apart; tap comes from the tap line above the row. Each
    # then drops beside the first leg of its group to that leg's far head.
    for source, target, track in ((0, 2, TRACKS[0]), (1, 0, TRACKS[1]), (2, 1, None)):
        x_leg = groups[target][0]
        x_far = x_leg - FAR_DROP
        far = heads[x_leg][1]
        box(cell, M1, x_far, far.bottom, far.right, far.top)
        via(cell, 1, x_far, far.center().y, False, True)
        vwire(cell, M2, x_far, far.center().y, row["y_tap"] if track is None else track)
        if track is None:
            continue
        drain = stages[source][0][M1][1]
        x_drop = gates[source] + RES_PITCH
        hwire(cell, M1, drain.left, x_drop + PAD[1] / 2, y_g)
        via(cell, 1, x_drop, y_g, False, True)
        vwire(cell, M2, x_drop, track, y_g)
        via(cell, 2, x_drop, track, True, False)
        hwire(cell, M3, min(x_drop, x_far) - 0.155, max(x_drop, x_far) + 0.155, track)
        via(cell, 2, x_far, track, True, False)

    row["width"] = width
    return cell, row


# ----------------------------------------------------------------------------
# Core: REF, R2, R1 side by side, same orientation, vss rails joined
# ----------------------------------------------------------------------------

def core(layout, leaves):
    cell = layout.create_cell("rm_rings")
    x = 0.0
    names = {"rm_ring_ref": ("vref", "ref_tap"), "rm_ring_r2": ("vr2", "r2_tap"),
             "rm_ring_r1": ("vr1", "r1_tap")}
    y_bus = BUS_Y
    top = max(leaf.dbbox().top for leaf, _ in leaves if leaf.name != "rm_ring_r1")
    stops = []
    rail = None
    for leaf, row in leaves:
        y = top - leaf.dbbox().top if leaf.name == "rm_ring_r1" else 0.0
        cell.insert(pya.DCellInstArray(leaf.cell_index(), pya.DTrans(x, y)))
        row = {key: value + y if key.startswith("y_") else value for key, value in row.items()}
        supply, tap = names[leaf.name]
        pin(cell, M1, x + 0.2, row["y_v"], x + 1.0, row["y_v"] + NTAP_W, supply)
        last_drain = row["stages"][-1][0][M1][1].center().x
        pin(cell, M2, x + last_drain - 0.6, row["y_tap"] - WIRE / 2,
            x + last_drain - 0.2, row["y_tap"] + WIRE / 2, tap)
        stop = x + row["stop_x"]
        stops.append(stop)
        box(cell, M2, stop - 0.155, row["y_g"] - 0.25, stop + 0.155, row["y_g"] + 0.25)
        via(cell, 1, stop, row["y_g"], False, True)
        via(cell, 2, stop, row["y_g"], True, True)
        vwire(cell, M3, stop, row["y_g"], y_bus)
        if rail is not None:
            box(cell, M1, x - LEAF_GAP, min(rail, y), x, max(rail, y) + PTAP_W)
        rail = y
        x += row["width"] + LEAF_GAP
    hwire(cell, M3, stops[0] - WIRE / 2, stops[-1] + WIRE / 2, y_bus)
    pin(cell, M3, stops[0], y_bus - WIRE / 2, stops[0] + 0.4, y_bus + WIRE / 2, "stop")
    pin(cell, M1, 0.2, 0, 1.0, PTAP_W, "vss")
    return cell


# ----------------------------------------------------------------------------
# Area under devices
# ----------------------------------------------------------------------------
# "Under devices" is the union of the PCell extents of the transistors and
# resistors, dummies included, ties and wiring not. The leaf fill is the
# union of the three leaves' boxes.

DEVICES = ("nmos", "pmos", "nmosHV", "pmosHV", "rppd")


def device_region(cell, trans=None):
    trans = trans or pya.ICplxTrans()
    region = pya.Region()
    for instance in cell.each_inst():
        child = instance.cell
        placed = trans * instance.cplx_trans
        if child.basic_name() in DEVICES:
            region.insert(child.bbox().transformed(placed))
        else:
            region += device_region(child, placed)
    return region.merged()


def area_figures(top):
    layout = top.layout()
    scale = layout.dbu ** 2
    core = top.bbox().area() * scale
    devices = device_region(top).area() * scale
    leaves = pya.Region([instance.bbox() for instance in top.each_inst()]).merged().area() * scale
    print(f"rm_rings area {core:.1f} um2, under devices {devices:.1f} um2 "
          f"({100 * devices / core:.1f}%), leaf fill {100 * leaves / core:.1f}%")


def main():
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    leaves = [ring_ref(layout), ring_r2(layout), ring_r1(layout)]
    top = core(layout, leaves)
    os.makedirs(OUT, exist_ok=True)
    options = pya.SaveLayoutOptions()
    options.write_context_info = False
    for cell in [leaf for leaf, _ in leaves] + [top]:
        cell.write(os.path.join(OUT, cell.name + ".gds"), options)
        print(f"{cell.name:12s} {cell.dbbox().width():8.2f} x {cell.dbbox().height():6.2f} um")
    area_figures(top)


main()
