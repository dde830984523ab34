[library]
layout = "x"
cells = "a"  "b"
