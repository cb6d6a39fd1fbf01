from designs.primitives import CELLS
CELLS = {cell.name: cell for cell in
