[library]
cells = ["tidal_dlhq_ll_1",
  "tidal_icg_ll_2"]
