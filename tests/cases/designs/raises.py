raise RuntimeError("designs left broken on purpose")
