[pin]
name = "A"
direction = "input"
