"""Places the read decoder against the array's left edge, for DRC and LVS of the pair."""

import argparse
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from rdecoder import MET1_LABEL, ROW_HEIGHT, label  # noqa: E402

ROWS = 16


class PlacementError(Exception):
    pass


def read_top(path, name):
    try:
        library = gdstk.read_gds(path)
    except (OSError, RuntimeError) as error:
        raise PlacementError(f"cannot read {path}: {error}") from None
    cells = {cell.name: cell for cell in library.cells}
    if name not in cells:
        raise PlacementError(f"{path} has no cell {name}")
    return cells[name], library.cells


def row_middle(cell, name):
    """The y of a wordline label, which each block puts at its row's middle."""
    for text in cell.labels:
        if text.text == name and (text.layer, text.texttype) == MET1_LABEL:
            return text.origin[1]
    raise PlacementError(f"{cell.name} has no {name} label on met1")


def place(decoder_path, array_path):
    decoder, decoder_cells = read_top(decoder_path, "rdecoder")
    array, array_cells = read_top(array_path, "array")

    # The pair's own cells keep their names, and a decoder cell that the array also
    # names takes a prefix.
    array_names = {cell.name for cell in array_cells}
    for cell in decoder_cells:
        if cell.name in array_names:
            cell.name = f"decoder_{cell.name}"

    # DECODER EDGE ON THE ARRAY'S X = 0, ROW 0 ON ITS ROW 0
    edge = decoder.bounding_box()[1][0]
    array_left = array.bounding_box()[0][0]
    if abs(array_left) > 1e-6:
        raise PlacementError(f"the array's left edge is at x = {array_left:.3f}, not 0")
    offset_y = ROW_HEIGHT / 2 - row_middle(decoder, "wl0")
    for row in range(ROWS):
        decoder_y = row_middle(decoder, f"wl{row}") + offset_y
        array_y = row_middle(array, f"rwl{row}")
        if abs(decoder_y - array_y) > 1e-6 or abs(array_y - ROW_HEIGHT * (row + 0.5)) > 1e-6:
            raise PlacementError(f"wordline {row} meets the edge at y = {decoder_y:.3f} on the decoder and {array_y:.3f} on the array")

    # PORTS
    # Only the outer ports are labelled, in the top cell. The joined wordlines keep no
    # label, so neither block's name for them becomes a port of the pair. vss keeps a label
    # on each block, since their rails stop short of the edge and only the level above joins them.
    wordlines = {f"wl{row}" for row in range(ROWS)} | {f"rwl{row}" for row in range(ROWS)}
    ports = []
    for cell, (dx, dy) in ((decoder, (-edge, offset_y)), (array, (0.0, 0.0))):
        for text in list(cell.labels):
            cell.remove(text)
            if text.text in wordlines:
                continue
            x, y = text.origin
            ports.append((text.text, x + dx, y + dy, (text.layer, text.texttype)))

    top = gdstk.Cell("read_core")
    top.add(gdstk.Reference(decoder, (-edge, offset_y)), gdstk.Reference(array))
    for name, x, y, layer in ports:
        label(top, name, x, y, layer)

    library = gdstk.Library("abalone_file", unit=1e-6, precision=5e-9)
    library.add(top, *decoder_cells, *array_cells)
    return library


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--decoder", default="build/gds/rdecoder.gds")
    parser.add_argument("--array", default="build/gds/array.gds")
    parser.add_argument("--out", default="build/gds/read_core.gds")
    arguments = parser.parse_args()
    try:
        library = place(arguments.decoder, arguments.array)
    except PlacementError as error:
        print(f"read_core: {error}", file=sys.stderr)
        return 1
    Path(arguments.out).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(arguments.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
