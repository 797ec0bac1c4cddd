"""Draws the 16 x 16 array of 8T cells and its replica column, array, with gdstk."""

import argparse
from pathlib import Path

import gdstk

from rdecoder import (CONTACT, DIFF, LI, LICON, MCON, MET1, MET1_LABEL, MET2, MET2_LABEL, NPC, NSDM, NWELL, POLY,
                      PSDM, TAP, VIA, box, label, square)

# ROWS
# Rows are mirrored in pairs, so a row's VSS rail sits on its lower edge when unmirrored
# and every rail contact is centred on the edge, where the neighbour's lands on it.
ROW_HEIGHT = 2.72
ROWS = 16
COLUMNS = 16
RAIL_HALF = 0.2
WELL_BOTTOM = 1.6
EDGE_CLEARANCE = 0.7

# HEIGHTS IN A ROW
N_BOTTOM = 0.25
N_TOP = 0.67
PULLDOWN_TOP = 1.09
P_BOTTOM = 2.04
P_TOP = 2.46
N_CONTACT = 0.47
P_CONTACT = 2.25
RWL_Y = 1.36
EDGE_WIDTH = 0.23
# Both wordlines run 0.14 um wide, widening only at their contacts, and the write
# wordline sits low, since their coupling to each other was 40% of either's load.
WIRE_WIDTH = 0.14
WWL_Y = 0.9
WWL_CONTACT = 0.95
# The q link runs on the lower row of gate contacts and the qb link on the upper one, so
# the two cross-coupling wires pass each other's gates on li1.
Q_ROW = 1.37
QB_ROW = 1.71

# COLUMNS IN A CELL
CELL_WIDTH = 4.85
STRAP_WIDTH = 1.5
STRAP_IMPLANT_INSET = 0.4
# Every diffusion must lie within 15 um of a tap of the other kind (LU.2, LU.3), and eight
# cells between straps put the middle ones 19 um away.
STRAP_EVERY = 4
STRAP_X = {"vss": 0.3, "vddao": 1.2}
BITLINE_WIDTH = 0.2
GATES = {"ra": 0.56, "rd": 1.06, "wa1": 2.05, "pd1": 2.89, "pd2": 3.45, "wa2": 4.29}
REGIONS = {"rbl": 0.345, "read_vss": 1.275, "wbl": 1.835, "q": 2.47, "vss": 3.17, "qb": 3.87, "wblb": 4.505}
READ_DIFF = (0.2, 1.42)
LATCH_DIFF = (1.69, 4.65)
PULLDOWN_DIFF = (2.35, 3.99)
PULLUP_DIFF = (2.325, 4.015)


def poly_contact(cell, x, y, net_li=True):
    """A gate contact with its NPC, and an li pad that spreads along x."""
    box(cell, POLY, x - 0.135, y - 0.165, x + 0.135, y + 0.165)
    square(cell, LICON, x, y, CONTACT)
    box(cell, NPC, x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    if net_li:
        box(cell, LI, x - 0.165, y - 0.085, x + 0.165, y + 0.085)


def diff_contact(cell, x, y):
    square(cell, LICON, x, y, CONTACT)


def bitline_drop(cell, x):
    """Diffusion contact stacked with mcon and via to the bitline above."""
    diff_contact(cell, x, N_CONTACT)
    box(cell, LI, x - 0.085, N_CONTACT - 0.17, x + 0.085, N_CONTACT + 0.17)
    square(cell, MCON, x, N_CONTACT, CONTACT)
    box(cell, MET1, x - 0.16, N_CONTACT - 0.13, x + 0.16, N_CONTACT + 0.13)
    square(cell, VIA, x, N_CONTACT, 0.15)
    box(cell, MET2, x - 0.13, N_CONTACT - 0.16, x + 0.13, N_CONTACT + 0.16)


def to_vss(cell, x):
    diff_contact(cell, x, N_CONTACT)
    box(cell, LI, x - 0.085, -0.085, x + 0.085, N_CONTACT + 0.165)
    square(cell, MCON, x, 0, CONTACT)


def to_vddao(cell, x):
    diff_contact(cell, x, P_CONTACT)
    box(cell, LI, x - 0.085, P_CONTACT - 0.165, x + 0.085, ROW_HEIGHT + 0.085)
    square(cell, MCON, x, ROW_HEIGHT, CONTACT)


def gate(cell, x, top, length=0.15):
    box(cell, POLY, x - length / 2, N_BOTTOM - 0.13, x + length / 2, top)


def row_metal(cell, width):
    """Rails and both wordline tracks, which every column carries across."""
    box(cell, MET1, 0, -RAIL_HALF, width, RAIL_HALF)
    box(cell, MET1, 0, ROW_HEIGHT - RAIL_HALF, width, ROW_HEIGHT + RAIL_HALF)
    box(cell, MET1, 0, WWL_Y - WIRE_WIDTH / 2, width, WWL_Y + WIRE_WIDTH / 2)
    box(cell, MET1, 0, RWL_Y - WIRE_WIDTH / 2, width, RWL_Y + WIRE_WIDTH / 2)


def cell_body(cell, width):
    """Well and implants of a cell column, with the NMOS band below the well and the PMOS band in it."""
    row_metal(cell, width)
    box(cell, NSDM, 0, 0, width, WELL_BOTTOM)
    box(cell, PSDM, 0, WELL_BOTTOM, width, ROW_HEIGHT)
    box(cell, NWELL, 0, WELL_BOTTOM, width, ROW_HEIGHT)


def read_stack(cell):
    """The read stack, rbl to the access device on rwl, then the data device to vss."""
    box(cell, DIFF, READ_DIFF[0], N_BOTTOM, READ_DIFF[1], N_TOP)
    bitline_drop(cell, REGIONS["rbl"])
    to_vss(cell, REGIONS["read_vss"])
    gate(cell, GATES["ra"], RWL_Y)
    poly_contact(cell, GATES["ra"], RWL_Y, net_li=False)
    box(cell, LI, GATES["ra"] - 0.085, RWL_Y - 0.165, GATES["ra"] + 0.085, RWL_Y + 0.165)
    square(cell, MCON, GATES["ra"], RWL_Y, CONTACT)
    box(cell, MET1, GATES["ra"] - 0.145, RWL_Y - 0.115, GATES["ra"] + 0.145, RWL_Y + 0.115)
    gate(cell, GATES["rd"], Q_ROW)
    poly_contact(cell, GATES["rd"], Q_ROW)
    # one NPC over both read gate contacts
    box(cell, NPC, GATES["ra"] - 0.185, RWL_Y - 0.185, GATES["rd"] + 0.185, Q_ROW + 0.185)


def bitcell():
    cell = gdstk.Cell("bitcell")
    cell_body(cell, CELL_WIDTH)
    read_stack(cell)

    # latch and write access diffusion, taller under the pull-downs
    box(cell, DIFF, LATCH_DIFF[0], N_BOTTOM, LATCH_DIFF[1], N_TOP)
    box(cell, DIFF, PULLDOWN_DIFF[0], N_BOTTOM, PULLDOWN_DIFF[1], PULLDOWN_TOP)
    box(cell, DIFF, PULLUP_DIFF[0], P_BOTTOM, PULLUP_DIFF[1], P_TOP)
    bitline_drop(cell, REGIONS["wbl"])
    bitline_drop(cell, REGIONS["wblb"])
    to_vss(cell, REGIONS["vss"])
    to_vddao(cell, REGIONS["vss"])

    # storage nodes, each from its pull-down to its pull-up
    for node in ("q", "qb"):
        x = REGIONS[node]
        diff_contact(cell, x, N_CONTACT)
        diff_contact(cell, x, P_CONTACT)
        box(cell, LI, x - 0.085, N_CONTACT - 0.165, x + 0.085, P_CONTACT + 0.165)

    # write access gates on wwl
    for name in ("wa1", "wa2"):
        x = GATES[name]
        gate(cell, x, WWL_CONTACT)
        poly_contact(cell, x, WWL_CONTACT)
        square(cell, MCON, x, WWL_CONTACT, CONTACT)
        box(cell, MET1, x - 0.145, WWL_Y - WIRE_WIDTH / 2, x + 0.145, WWL_CONTACT + 0.115)

    # latch gates, thin over the NMOS and long over the PMOS
    for name, row in (("pd1", QB_ROW), ("pd2", Q_ROW)):
        x = GATES[name]
        gate(cell, x, P_BOTTOM - 0.13 if name == "pd2" else row)
        poly_contact(cell, x, row)
        wide_from = row + 0.165 if name == "pd1" else P_BOTTOM - 0.13
        box(cell, POLY, x - 0.125, wide_from, x + 0.125, P_TOP + 0.13)
    box(cell, NPC, GATES["pd1"] - 0.185, Q_ROW - 0.185, GATES["pd2"] + 0.185, QB_ROW + 0.185)

    # cross-coupling on li1
    box(cell, LI, GATES["rd"] - 0.165, Q_ROW - 0.085, GATES["pd2"] + 0.165, Q_ROW + 0.085)
    box(cell, LI, GATES["pd1"] - 0.165, QB_ROW - 0.085, REGIONS["qb"] + 0.085, QB_ROW + 0.085)
    return cell


def replica_cell():
    """The bitcell's read stack alone, its data gate tied to vddao as a stored 1 drives it."""
    cell = gdstk.Cell("replica_stack")
    cell_body(cell, CELL_WIDTH)
    read_stack(cell)
    x = GATES["rd"]
    box(cell, LI, x - 0.085, Q_ROW - 0.085, x + 0.085, ROW_HEIGHT + 0.085)
    square(cell, MCON, x, ROW_HEIGHT, CONTACT)
    return cell


def strap_cell():
    """Substrate and well taps between cell columns, with vss and vddao straps on met2."""
    cell = gdstk.Cell("strap")
    row_metal(cell, STRAP_WIDTH)
    middle = STRAP_WIDTH / 2
    inset = STRAP_IMPLANT_INSET

    # implants, the NMOS implant wrapped round the substrate tap so that no two corners meet
    box(cell, NSDM, 0, 0, inset, WELL_BOTTOM)
    box(cell, PSDM, inset, 0, STRAP_WIDTH - inset, WELL_BOTTOM)
    box(cell, NSDM, STRAP_WIDTH - inset, 0, STRAP_WIDTH, WELL_BOTTOM)
    box(cell, NSDM, 0, WELL_BOTTOM, STRAP_WIDTH, ROW_HEIGHT)
    box(cell, NWELL, 0, WELL_BOTTOM, STRAP_WIDTH, ROW_HEIGHT)

    # taps
    box(cell, TAP, middle - 0.205, N_BOTTOM, middle + 0.205, N_TOP)
    to_vss(cell, middle)
    box(cell, TAP, middle - 0.205, P_BOTTOM, middle + 0.205, P_TOP)
    to_vddao(cell, middle)
    return cell


def draw():
    library = gdstk.Library("abalone_file", unit=1e-6, precision=5e-9)
    top = gdstk.Cell("array")
    cell, replica, strap = bitcell(), replica_cell(), strap_cell()
    library.add(cell, replica, strap, top)

    # columns left to right: a strap before every four cells, the replica column, a last strap
    # The replica stands beside bit 15 as every cell stands beside another, and the last
    # strap keeps it and bits 12 to 15 within reach of a tap.
    x = EDGE_CLEARANCE
    straps, columns = [], []
    for group in range(COLUMNS // STRAP_EVERY):
        straps.append(x)
        x += STRAP_WIDTH
        for _ in range(STRAP_EVERY):
            columns.append(x)
            x += CELL_WIDTH
    replica_x = x
    straps.append(x + CELL_WIDTH)
    body_right = straps[-1] + STRAP_WIDTH
    right = body_right + EDGE_CLEARANCE
    height = ROWS * ROW_HEIGHT

    def place(target, x0, row):
        if row % 2:
            top.add(gdstk.Reference(target, (x0, ROW_HEIGHT * (row + 1)), x_reflection=True))
        else:
            top.add(gdstk.Reference(target, (x0, ROW_HEIGHT * row)))

    def at(row, local):
        return ROW_HEIGHT * row + (ROW_HEIGHT - local if row % 2 else local)

    for row in range(ROWS):
        for x0 in columns:
            place(cell, x0, row)
        for x0 in straps:
            place(strap, x0, row)
        place(replica, replica_x, row)

        # wordline stubs, rwl to the read decoder's edge and wwl to the write decoder's
        y = at(row, RWL_Y)
        box(top, MET1, 0, y - EDGE_WIDTH / 2, EDGE_CLEARANCE, y + EDGE_WIDTH / 2)
        label(top, f"rwl{row}", 0.1, y, MET1_LABEL)
        y = at(row, WWL_Y)
        box(top, MET1, body_right, y - EDGE_WIDTH / 2, right, y + EDGE_WIDTH / 2)
        label(top, f"wwl{row}", right - 0.1, y, MET1_LABEL)

    # bitlines down the columns
    for bit, x0 in enumerate(columns):
        for net in ("wbl", "wblb", "rbl"):
            x = x0 + REGIONS[net]
            box(top, MET2, x - BITLINE_WIDTH / 2, 0, x + BITLINE_WIDTH / 2, height)
            label(top, f"{net}{bit}", x, 0.1, MET2_LABEL)
    x = replica_x + REGIONS["rbl"]
    box(top, MET2, x - BITLINE_WIDTH / 2, 0, x + BITLINE_WIDTH / 2, height)
    label(top, "rbl_replica", x, 0.1, MET2_LABEL)

    # supply straps, with a via on every rail of their net
    for x0 in straps:
        for net, offset in STRAP_X.items():
            x = x0 + offset
            box(top, MET2, x - 0.13, -RAIL_HALF, x + 0.13, height + RAIL_HALF)
            for k in range(ROWS + 1):
                if (k % 2 == 0) == (net == "vss"):
                    square(top, VIA, x, ROW_HEIGHT * k, 0.15)
                    box(top, MET2, x - 0.13, ROW_HEIGHT * k - 0.16, x + 0.13, ROW_HEIGHT * k + 0.16)
    for net, offset in STRAP_X.items():
        label(top, net, straps[0] + offset, 0.1 if net == "vss" else ROW_HEIGHT, MET2_LABEL)
    return library


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gds/array.gds")
    arguments = parser.parse_args()
    Path(arguments.out).parent.mkdir(parents=True, exist_ok=True)
    draw().write_gds(arguments.out)


if __name__ == "__main__":
    main()
