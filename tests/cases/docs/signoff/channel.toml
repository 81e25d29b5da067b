[library]
cells = ["mbf_bias", "mbf_ota"]
schematic = "circuit/{cell}.spice"

[[cell]]
name = "mbf_ota"
layout = "build/layout/mbf_ota.gds"
