# Sampler sizings

The sampler's decision offset, not the stage, sets the spread of the code. These sizings of `tdc_samp_dff_1` grow its D input inverter and its master latch, so that the Monte Carlo of the decision offset (`benches/sampler_offset.py`) can weigh each one's offset spread against its area. Every other device keeps its size in the library cell.

`make sampler-sizings` generates them under `build/sampler_sizings/` and writes their extracted netlists, with wire resistance, to `build/extracted/` with `signoff extract benches/sampler_sizings/sampler_sizings.toml`, which also checks each against its schematic. The same target streams each cell's LEF, which the `drc` and `lvs` checks of `signoff run benches/sampler_sizings/sampler_sizings.toml --only drc,lvs` need.

| cell | D inverter pMOS / nMOS W (um) | master pMOS / nMOS W (um) | fingers | sites | width (um) |
|---|---|---|---|---|---|
| `tdc_samp_dff_1` (library) | 0.55 / 0.42 | 0.55 / 0.42 | 1 | 20 | 9.20 |
| `samp_d2` | 1.10 / 0.84 | 0.55 / 0.42 | 1 | 22 | 10.12 |
| `samp_m2` | 1.10 / 0.84 | 1.10 / 0.84 | 1 | 26 | 11.96 |
| `samp_m3` | 1.65 / 1.26 | 1.65 / 1.26 | 1 | 26 | 11.96 |
| `samp_m4` | 2.19 / 1.68 | 2.19 / 1.68 | 3 | 36 | 16.56 |

The master is the stripes on CK, CKB, M and MB: the input and feedback gates, the forward inverter and the feedback inverter. All gates are 0.15 um long, and the widths are those of each device. The nMOS of `samp_m4` is wider than the template's largest finger (1.36 um), so each of its widened devices is drawn as three fingers of 0.73 and 0.56 um. Its pMOS is 2.19 um rather than 2.20 um because the placer rounds each finger down to 5 nm.

Each width step at a shared contact takes one site. The D inverter steps against the CKB inverter on its left in every sizing. In `samp_m2`, `samp_m3` and `samp_m4` the two isolating stripes of the master and the one between the master and the slave keep their size, so the row steps at six places. With the master's isolating stripes as wide as the master, `samp_m2` and `samp_m3` would take 22 sites and `samp_m4` 32, but none of them routed with any of the 512 pin places tried.

## Departures from the library cell

In `samp_d2` the isolating stripe right of the D inverter (`XMN_ISO0`, `XMP_ISO0`) is as wide as the D inverter. A gate on VGND is strapped below its nMOS only where the diffusion on either side leaves licon.14 to a contact on track 1, which holds up to 0.81 um of nMOS. Beside the 0.84 um D inverter the stripe takes a contact row instead. At its own size the cell did not route in 22 sites with any of 512 pin places, nor with the library's pin places and any one met1 track kept for a net. Widened, it moves the width step to the left of the CK stripe, and the cell routes.

The pins stay where the library cell has them (CLK on vertical track 2, D on 6, both at track 7, and Q on 0 at track 6), except CLK of `samp_d2`, which is at track 5. The D pin is now an li1 bar beside the D gate contact, which the step moved to vertical track 7.
