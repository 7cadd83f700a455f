from pathlib import Path

import klayout.db as db


def read_cell(path, name, error):
    """Read a GDS file and return its layout and the cell NAME, raising error for a missing file or cell."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{path} does not exist")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as failure:
        raise error(f"{path} cannot be read: {failure}") from failure
    cell = layout.cell(name)
    if cell is None:
        raise error(f"{path} has no cell {name}")
    return layout, cell
