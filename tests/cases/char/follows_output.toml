[[pin]]
name = "A"
direction = "input"

[[pin]]
name = "A_TOP"
direction = "input"
follows = "Y"

[[pin]]
name = "Y"
direction = "output"

[function]
Y = "!A"
