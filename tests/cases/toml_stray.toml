[library]
cells
