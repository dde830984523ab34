[library]
cells = ["tidal_dlhq_ll_1"]
