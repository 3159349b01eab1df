"""Hand-over views of the library: what other tools read (the cells' Liberty, and its independent check)."""
