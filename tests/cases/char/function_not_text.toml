[[pin]]
name = "A"
direction = "input"

[[pin]]
name = "Y"
direction = "output"

[function]
Y = 0
