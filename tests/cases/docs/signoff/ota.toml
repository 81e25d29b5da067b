[library]
cells = ["mbf_ota"]
layout = "build/layout/{cell}.gds"
schematic = "circuit/{cell}.spice"
