# Reading one cell of a GDS file for the project's own rule scripts

from pathlib import Path

import klayout.db as db


class LayoutError(Exception):
    pass


def load_cell(path, cell_name=None):
    """Read a GDS file and return its layout and the cell to check."""
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"no such file: {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"cannot read {path}: {error}") from None

    if cell_name is not None:
        cell = layout.cell(cell_name)
        if cell is None:
            raise LayoutError(f"{path} has no cell {cell_name}")
        return layout, cell
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(top.name for top in tops) or "none"
        raise LayoutError(f"{path} has {len(tops)} top cells ({names}), choose one with --cell")
    return layout, tops[0]


def flat_region(layout, cell, layer):
    """Every shape of a (layer, datatype) in the cell and below it, flattened."""
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))
