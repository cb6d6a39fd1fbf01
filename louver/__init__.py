"""louver: SKY130 analog layout primitives."""


class LouverError(ValueError):
    """An illegal cell description, or an input that cannot be read."""


__all__ = ["LouverError"]
