commit = "tests/cases/stage"
mean_ff = 2.42

[nand_output]
mean_ff = 0.375
