# energy left out
[residual]
delay_ns = [
    [0.005, 0.005, 0.005, 0.005, 0.005, 0.005, 0.005],
    [0.005, 0.005, 0.005, 0.005, 0.005, 0.005, 0.005],
    [0.005, 0.005, 0.005, 0.005, 0.005, 0.005, 0.005],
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
