from designs.amplifiers import CELLS

__all__ = ["CELLS"]
