commit = "tests/cases/stage"
mean_ff = 2.42
