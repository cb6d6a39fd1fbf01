"""Primitive cells, each a frozen dataclass that draws itself."""
