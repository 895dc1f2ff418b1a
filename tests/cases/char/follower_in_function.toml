[[pin]]
name = "A"
direction = "input"

[[pin]]
name = "EN"
direction = "input"

[[pin]]
name = "EN_TOP"
direction = "input"
follows = "EN"

[[pin]]
name = "Y"
direction = "output"

[function]
Y = "!(A & EN_TOP)"
