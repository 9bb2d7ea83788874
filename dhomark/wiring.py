from dataclasses import dataclass

# DRAWN PITCH
# A row line (TRIGN, TRIGP, WL) runs on metal2 along the cell's height, a bitline on metal1 along
# its width; the skew lines run with the bitlines and are joined by a strap in the left ring column.
CELL_WIDTH = 7.3           # um
CELL_HEIGHT = 13.4         # um
ROWS = COLUMNS = 8
ROW_COUNTS = (8, 16)       # the two variants: dh_macro (64 bits) and dh_macro128; the columns stay eight
RING = 1                   # ring cells at each end of a line

# FLOORPLAN
# The trigger driver abuts the array's bottom edge and the word-line driver sits below it, so WL is
# strapped over the trigger driver and TRIG over the word-line driver. The column slices abut the
# left edge and the skew drivers the right edge, on the skew lines' live ends.
TRIGGER_DRIVER_HEIGHT = 61.67  # um, drawn dh_trigdrv
WORD_DRIVER_HEIGHT = 4.95      # um, drawn dh_wldrv
PIN_STUB = 0.385               # um, from the word-line driver's frame to the macro's edge past its n-well

# ESTIMATES
# The decks simulate the core without its ring, so the ring's metal and the straps between leaves
# are held by no extracted netlist. Extraction is capacitance only, so every line's resistance is
# estimated as well.
WIRE = 0.1                 # fF per um of metal outside the extracted leaves
RESISTANCE = 0.9           # ohm per um, minimum-width metal1 or metal2


def cell_name(base, rows=ROWS):
    """A cell of the variant with `rows` logical rows: dh_array and dh_array128, dh_macro and dh_macro128."""
    if rows not in ROW_COUNTS:
        raise ValueError(f"{rows} rows: the variants have {' or '.join(map(str, ROW_COUNTS))}")
    return base if rows == ROWS else f"{base}{rows * COLUMNS}"


@dataclass
class Line:
    """Wire of one line outside the extracted leaves, and the resistance of its whole length."""
    outside_um: float
    total_um: float

    @property
    def capacitance_ff(self):
        return WIRE * self.outside_um

    @property
    def resistance_ohm(self):
        return RESISTANCE * self.total_um


def row_line(strap_um=0.0):
    """TRIGN, TRIGP or WL of one row: through a ring cell at each end, after a strap from its driver."""
    outside = strap_um + 2 * RING * CELL_HEIGHT
    return Line(outside, outside + COLUMNS * CELL_HEIGHT)


def trigger_line():
    return row_line()


def word_line():
    return row_line(TRIGGER_DRIVER_HEIGHT)


def trigger_input():
    """TRIG from the macro's edge over the word-line driver to the trigger driver."""
    return Line(WORD_DRIVER_HEIGHT, WORD_DRIVER_HEIGHT)


def control_strap():
    """SAE or BLPRE_N: a straight strap from the macro's bottom edge to the lowest column slice."""
    outside = PIN_STUB + WORD_DRIVER_HEIGHT + TRIGGER_DRIVER_HEIGHT + CELL_HEIGHT
    return Line(outside, outside)


def bitline(rows=ROWS):
    """BL or BLB: through a ring cell at each end and one core cell of each row."""
    ring = 2 * RING * CELL_WIDTH
    return Line(ring, ring + rows * CELL_WIDTH)


def skew_line(rows=ROWS):
    """SKL or SKR: the ring cells of all eight bit rows and the strap that joins them.

    The resistance runs from the driver on the right edge along the first bit row, up the strap
    and back along the farthest bit row, each the width of the array with its ring.
    """
    strap = COLUMNS * CELL_HEIGHT
    ring = COLUMNS * 2 * RING * CELL_WIDTH
    across = (rows + 2 * RING) * CELL_WIDTH
    return Line(strap + ring, 2 * across + strap)
