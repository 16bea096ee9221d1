# Drawn pockets of the bootstrapped drivers

from dataclasses import dataclass
from pathlib import Path

NWELL = (31, 0)
ISOLBOX_MARKER = (99, 31)


class PocketError(Exception):
    pass


@dataclass(frozen=True)
class Pocket:
    length: float
    width: float

    def element(self):
        """Sizes as the kit's isolbox and ddnwpsub elements take them."""
        return f"l={self.length:.3f}u w={self.width:.3f}u"


def drawn(gds, cell_name):
    """The isolbox at P and the N pocket's NWell, each as its outer length along the row and width across it."""
    from pokick.lef import LefError, read_cell, region

    path = Path(gds)
    if not path.is_file():
        raise PocketError(f"{path}: no such file")
    try:
        layout, cell = read_cell(str(path))
    except LefError as error:
        raise PocketError(str(error)) from None
    if cell.name != cell_name:
        raise PocketError(f"{path}: no cell {cell_name}")
    outline = cell.dbbox()

    # Take the isolbox's outline from its marker
    markers = list(region(layout, cell, ISOLBOX_MARKER).merged().each())
    if len(markers) != 1:
        raise PocketError(f"{path}: {len(markers)} isolbox markers in {cell_name}, not one")
    isolbox = markers[0].to_dtype(layout.dbu).bbox()

    # Take the N pocket as the one NWell island that meets no cell side and not the VDD edge
    islands = [polygon.to_dtype(layout.dbu).bbox() for polygon in region(layout, cell, NWELL).merged().each()]
    islands = [box for box in islands
               if box.left > outline.left and box.right < outline.right and box.top < outline.top]
    if len(islands) != 1:
        raise PocketError(f"{path}: {len(islands)} NWell islands in {cell_name}, not one N pocket")
    pocket = islands[0]
    return {"p": Pocket(round(isolbox.width(), 3), round(isolbox.height(), 3)),
            "n": Pocket(round(pocket.width(), 3), round(pocket.height(), 3))}
