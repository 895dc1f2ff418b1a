# Stage sizings

The stage bench compares the library's delay stage, `dly_nand2_1` driving `dly_inv_4`, with the sizings below, each of which replaces one of the two cells. `make sizings` generates them under `build/sizings/` and writes their extracted netlists to `build/extracted/` with `signoff extract benches/sizings/sizings.toml`, which also checks each against its schematic.

| cell | stage part | pMOS W (um) | nMOS W (um) | L (um) | fingers | sites |
|---|---|---|---|---|---|---|
| `dly_nand2_1` (library) | NAND | 2.04 | 1.36 | 0.15 | 1 | 5 |
| `nand_w084` | NAND | 1.26 | 0.84 | 0.15 | 1 | 5 |
| `nand_w110` | NAND | 1.65 | 1.10 | 0.15 | 1 | 5 |
| `nand_l025` | NAND | 1.26 | 0.84 | 0.25 | 1 | 7 |
| `dly_inv_4` (library) | inverter | 2.0 | 1.3 | 0.15 | 2 | 4 |
| `inv_w100` | inverter | 1.5 | 1.0 | 0.15 | 2 | 4 |
| `inv_f3` | inverter | 2.0 | 1.3 | 0.15 | 3 | 5 |

A NAND's widths are those of each of its two devices of a type, and an inverter's those of one finger. The NAND sizings drive `dly_inv_4`, and the inverter sizings are driven by `dly_nand2_1`.

`nand_plain` is `dly_nand2_1` with EN on an ordinary pin in place of the bus column, so it holds no rli1 resistor and Magic can extract its wire resistance. It is extracted with resistance (`nand_plain`) and without (`nand_plain_c`, the same layout under another name), and the difference in A to Y delay between the two stands for what the capacitance-only extraction of `dly_nand2_1` leaves out.
