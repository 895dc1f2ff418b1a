# hand-written residuals for the bound tests
[residual]
delay_ns = [
    [0.001, 0.005, 0.005, 0.005, 0.005, 0.005, 0.005],
    [0.005, 0.005, 0.005, 0.005, 0.005, 0.005, 0.005],
    [0.005, 0.005, 0.005, 0.005, 0.005, 0.005, 0.005],
    [0.005, 0.005, 0.005, 0.005, 0.005, 0.005, 0.005],
    [0.005, 0.005, 0.005, 0.005, 0.005, 0.005, 0.005],
    [0.005, 0.005, 0.005, 0.005, 0.005, 0.005, 0.005],
    [0.1, 0.005, 0.005, 0.005, 0.005, 0.005, 0.005],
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
    [0.005, 0.005, 0.005, 0.005, 0.005, 0.005, 0.02],
]
