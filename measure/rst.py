from . import MeasureError


def table(header, rows):
    """A reStructuredText simple table; every cell is text and no cell may be empty."""
    if not header:
        raise MeasureError("table: no columns")
    cells = [[str(cell) for cell in header]] + [[str(cell) for cell in row] for row in rows]
    for row in cells:
        if len(row) != len(header):
            raise MeasureError(f"table: row {row} has {len(row)} cells, the header {len(header)}")
        if any(not cell.strip() for cell in row):
            raise MeasureError(f"table: row {row} has an empty cell")
    widths = [max(len(row[column]) for row in cells) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def line(row):
        return "  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip()

    return "\n".join([rule, line(cells[0]), rule, *(line(row) for row in cells[1:]), rule]) + "\n"


def title(text, underline="="):
    return f"{text}\n{underline * len(text)}"


def number(value, digits=3):
    """A figure with digits significant digits, without exponent for ordinary sizes."""
    if value is None:
        return "n/a"
    if value == 0:
        return "0"
    magnitude = abs(value)
    if 1e-3 <= magnitude < 1e6:
        decimals = max(0, digits - 1 - int(f"{magnitude:e}".split("e")[1]))
        return f"{value:.{decimals}f}"
    return f"{value:.{digits - 1}e}"
