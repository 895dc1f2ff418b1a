[[pin]]
name = "A"
direction = "input"

[[pin]]
name = "Y"
direction = "output"

[[pin]]
name = "VPWR"
direction = "power"

[[pin]]
name = "VGND"
direction = "ground"

[function]
Y = "!A"
