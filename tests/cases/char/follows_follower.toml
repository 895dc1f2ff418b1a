[[pin]]
name = "A"
direction = "input"

[[pin]]
name = "A_TOP"
direction = "input"
follows = "A"

[[pin]]
name = "A_SIDE"
direction = "input"
follows = "A_TOP"

[[pin]]
name = "Y"
direction = "output"

[function]
Y = "!A"
