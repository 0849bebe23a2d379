#!/usr/bin/env python3
"""alrslope C2 arrays of 32, 40 and 48 units"""
import sys

from primitives import MIM_VIA_GAP, arguments, box, label, mim, new_cell, tie_top_plate, write

C2_UNIT = 11.03
C2_GAP = 0.84


def c2_array(units, columns=8):
    """C2 array: units of 11.03 um on one met3 sheet inside a ring of dummies tied to bottom."""
    name = f"alr_c2_{units}"
    layout, cell = new_cell(name)
    rows = units // columns
    pitch = C2_UNIT + C2_GAP
    plates = {}
    for row in range(rows + 2):
        for column in range(columns + 2):
            plates[column, row] = mim(cell, column * pitch, row * pitch, C2_UNIT, C2_UNIT)

    # bottom plate sheet, wide enough for the dummies' via3 rows
    edge = MIM_VIA_GAP + 0.2 + 0.06
    extent = (columns + 2) * pitch - C2_GAP
    height = (rows + 2) * pitch - C2_GAP
    sheet = box(cell, "met3", -edge, -edge, extent + edge, height + edge)

    # dummy top plates to bottom
    for (column, row), capm in plates.items():
        if column == 0:
            tie_top_plate(cell, capm, "w")
        if column == columns + 1:
            tie_top_plate(cell, capm, "e")
        if row == 0:
            tie_top_plate(cell, capm, "s")
        if row == rows + 1:
            tie_top_plate(cell, capm, "n")

    # top plate mesh over the active units
    # Straps are 3.2 um wide so that Magic takes them as part of the wide plates.
    # A narrower strap across the 0.84 um gap fails met4.5a.
    strap_width = 3.2
    for column in range(1, columns + 1):
        for row in range(1, rows + 1):
            capm = plates[column, row]
            middle_x, middle_y = capm.center().x, capm.center().y
            if column < columns:
                box(cell, "met4", capm.right, middle_y - strap_width / 2, capm.right + C2_GAP, middle_y + strap_width / 2)
            if row < rows:
                box(cell, "met4", middle_x - strap_width / 2, capm.top, middle_x + strap_width / 2, capm.top + C2_GAP)

    # ports
    centre = plates[1, 1].center()
    label(cell, "met4", "top", centre.x, centre.y)
    label(cell, "met3", "bottom", sheet.left + 0.2, sheet.bottom + 0.2)
    return layout, cell


def main(argv):
    folder, pictures = arguments(argv)
    for units in (32, 40, 48):
        write(*c2_array(units), folder, pictures)


if __name__ == "__main__":
    main(sys.argv)
