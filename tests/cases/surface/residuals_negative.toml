# a negative residual
[residual]
delay_ns = [
    [0.005, 0.005, 0.005, 0.005, 0.005, 0.005, 0.005],
    [0.005, 0.005, 0.005, 0.005, 0.005, 0.005, 0.005],
    [0.005, 0.005, -0.01, 0.005, 0.005, 0.005, 0.005],
    [0.005, 0.005, 0.005, 0.005, 0.005, 0.005, 0.005],
    [0.005, 0.005, 0.005, 0.005, 0.005, 0.005, 0.005],
    [0.005, 0.005, 0.005, 0.005, 0.005, 0.005, 0.005],
    [0.005, 0.005, 0.005, 0.005, 0.005, 0.005, 0.005],
]
transition_ns = [
    [0.005, 0.005, 0.005, 0.005, 0.005, 0.005, 0.005],
    [0.005, 0.005, 0.005, 0.005, 0.005, 0.005, 0.005],
    [0.005, 0.005, 0.005, 0.005, 0.005, 0.005, 0.005],
    [0.005, 0.005, 0.005, 0.005, 0.005, 0.005, 0.005],
    [0.005, 0.005, 0.005, 0.005, 0.005, 0.005, 0.005],
    [0.005, 0.005, 0.005, 0.005, 0.005, 0.005, 0.005],
    [0.005, 0.005, 0.005, 0.005, 0.005, 0.005, 0.005],
]
energy_pj = [
    [0.005, 0.005, 0.005, 0.005, 0.005, 0.005, 0.005],
    [0.005, 0.005, 0.005, 0.005, 0.005, 0.005, 0.005],
    [0.005, 0.005, 0.005, 0.005, 0.005, 0.005, 0.005],
    [0.005, 0.005, 0.005, 0.005, 0.005, 0.005, 0.005],
    [0.005, 0.005, 0.005, 0.005, 0.005, 0.005, 0.005],
    [0.005, 0.005, 0.005, 0.005, 0.005, 0.005, 0.005],
    [0.005, 0.005, 0.005, 0.005, 0.005, 0.005, 0.005],
]
