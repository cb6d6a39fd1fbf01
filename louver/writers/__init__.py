"""One writer a view, each writing one cell to one file."""
