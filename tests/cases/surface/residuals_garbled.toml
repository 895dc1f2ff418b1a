# not TOML
[residual
delay_ns = [[0.1, 0.2
