# Stage sizings

The stage bench compares the library's `dly_nand2_1` with the NANDs below, each driving the library's `dly_inv_4`. `make sizings` generates them under `build/sizings/` and writes their extracted netlists to `build/extracted/` with `signoff extract benches/sizings/sizings.toml`, which also checks each against its schematic.

| sizing | NAND cell | pMOS W (um) | nMOS W (um) | L (um) | sites |
|---|---|---|---|---|---|
| base | `dly_nand2_1` | 1.26 | 0.84 | 0.15 | 5 |
| l025 | `nand_l025` | 1.26 | 0.84 | 0.25 | 7 |
| w130 | `nand_w130` | 1.95 | 1.30 | 0.15 | 5 |

`nand_plain` is `dly_nand2_1` with EN on an ordinary pin in place of the bus column, so it holds no rli1 resistor and Magic can extract its wire resistance. It is extracted with resistance (`nand_plain`) and without (`nand_plain_c`, the same layout under another name), and the difference in A to Y delay between the two stands for what the capacitance-only extraction of `dly_nand2_1` leaves out.
