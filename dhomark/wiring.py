from dataclasses import dataclass

# DRAWN PITCH
# A row line (TRIGN, TRIGP, WL) runs on metal2 along the cell's height, a bitline on metal1 along
# its width; the skew lines run with the bitlines and are joined by a strap in the left ring column.
CELL_WIDTH = 7.3           # um
CELL_HEIGHT = 13.4         # um
ROWS = COLUMNS = 8
RING = 1                   # ring cells at each end of a line

# ESTIMATES
WIRE = 0.1                 # fF per um of metal outside the cells
RESISTANCE = 0.9           # ohm per um, minimum-width metal1 or metal2
DRIVER_TAIL = 10.0         # um from the array edge to the row drivers
BITLINE_TAIL = 20.0        # um from the array edge to the column circuits
SKEW_TAIL = 20.0           # um from the array edge to the skew drivers


@dataclass
class Line:
    """Wire of one line outside the extracted cells, and the resistance of its whole length."""
    outside_um: float
    total_um: float

    @property
    def capacitance_ff(self):
        return WIRE * self.outside_um

    @property
    def resistance_ohm(self):
        return RESISTANCE * self.total_um


def row_line():
    """TRIGN, TRIGP or WL of one row: through a ring cell at each end of the column of cells."""
    ring = 2 * RING * CELL_HEIGHT
    return Line(DRIVER_TAIL + ring, DRIVER_TAIL + ring + COLUMNS * CELL_HEIGHT)


def bitline():
    ring = 2 * RING * CELL_WIDTH
    return Line(BITLINE_TAIL + ring, BITLINE_TAIL + ring + ROWS * CELL_WIDTH)


def skew_line():
    """SKL or SKR: the ring cells of all eight bit rows and the strap that joins them."""
    strap = COLUMNS * CELL_HEIGHT
    ring = COLUMNS * 2 * RING * CELL_WIDTH
    return Line(SKEW_TAIL + strap + ring, SKEW_TAIL + strap + RING * CELL_WIDTH + ROWS * CELL_WIDTH)


def periphery_line():
    """BLPRE_N or SAE along the column circuits, one bitline pitch a column."""
    length = COLUMNS * CELL_HEIGHT
    return Line(length, length)
