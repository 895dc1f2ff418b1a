[[pin]]
name = "A"
direction = "input"

[[pin]]
name = "EN"
direction = "input"

[[pin]]
name = "Y"
direction = "output"

[function]
Y = "!(A & EN"
