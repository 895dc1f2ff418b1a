[[pin]]
name = "A"
direction = "input"
slew = 0.1

[[pin]]
name = "Y"
direction = "output"

[function]
Y = "!A"
