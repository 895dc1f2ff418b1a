# beadline

beadline is a library of 16-track standard cells for SKY130 and the C++17 tool that draws them. The cells are the slices of a tapped delay line sampled by flip-flops (a thermometer TDC) and the delay stage that trims it. Each cell is written as a symbolic slice description in `cells/NAME/NAME.slice`. The `beadline` tool places its device columns, routes the wiring on li1 and met1 with its own Lee maze router, checks the shapes with Boost.Polygon and writes Magic `.mag` text. Magic writes GDS and LEF from that text.

The design is described in the reference manual under `doc/`.

## Build and test

    make          # builds beadline, generates every cell under build/ and streams GDS and LEF
    make check    # the routed block, unit tests (ctest and pytest), characterisation, signoff run signoff/beadline.toml, the stage mismatch bench with its stand-in check, the sampler bench, the sampler offset bench, and the pending list

`make lib` characterises the cells: `signoff extract` writes the extracted netlists to `build/extracted/`, the measuring step (`char/measure.py`) writes the ngspice tables to `build/char/`, and the writing step (`char/write.py`) writes the Liberty files to `build/lib/` and each cell's Verilog model to `build/cells/NAME/`. `make lib-write` runs the writing step alone, in seconds. The writing step refuses a table that is not monotone along the load axis or that holds a point off the surface of its neighbours by more than the bounds in `char/surface.toml`, which `python3 char/surface.py --measure` writes from the library's own tables. `make char-benchmark` times the measuring step on one core, two and all.

`make block` places and routes the delay line of `block/delay_line.v`, with a sampler on every tap, on `beadline16` rows. Yosys writes the flat netlist (`block/synth.tcl`), `block/netlist.py` checks its instances and chain, OpenROAD places and routes it (`block/delay_line.tcl`) and Magic writes the GDS from the DEF (`block/def2gds.tcl`), all under `build/block/`. Router violations and router errors leave every output written and are judged by `routed` in sign-off. Only a tool failure stops the target, and `make check` runs sign-off even then. `make stack3` builds the three-row stack in `build/block/stack3/`, which `signoff run signoff/beadline.toml --only routed -D block=build/block/stack3` judges. `make block-hops` measures the routed length of each hop of the chain (`block/hops.py`), and `make block-picture` writes the picture in the manual from the GDS (`block/picture.py`). `make block-extract` extracts the block flat with capacitance only, as sign-off extracts the cells, into `build/block/delay_line.c.spice` (`block/extract.tcl`). `make tap-wiring` (`block/tap_wiring.py`) takes the capacitance of the cells' own pins off each measured tap, T[0] to T[15], and writes the wiring that is left, with its mean, least and greatest, to the committed `benches/tap_wiring.toml`. It fails if a hand estimate of T[3], its routed length per layer times the sky130hd capacitance per length that OpenROAD uses, differs from the extracted wiring by more than a factor of 1.5.

`make sampler` (`python3 benches/sampler.py`, part of `make check`) compares the sampler flip-flop `tdc_samp_dff_1` with the kit's `sky130_fd_sc_hd__dfxtp_1` at tt and ss: clock to Q with D driven from an extracted tap, the D and CLK pin capacitance as charge over swing, the energy per clock cycle, and the D capacitance checked against the lumped capacitor that gives the same tap delay. Both cells are run as extracted with wire resistance, `build/extracted/tdc_samp_dff_1.spice` from `signoff extract signoff/beadline.toml tdc_samp_dff_1` and `build/extracted/sky130_fd_sc_hd__dfxtp_1.spice` from `signoff extract benches/kit/kit.toml sky130_fd_sc_hd__dfxtp_1`, and `--netlist` runs another netlist of `tdc_samp_dff_1`, such as its schematic. The figures are written to `build/sampler/sampler.json` and the table to `build/sampler/sampler.txt`, and `--jobs` sets the number of ngspice runs at once.

`make sampler-offset` (`python3 benches/sampler_offset.py`, part of `make check`) measures the sampler's decision offset, the time by which D must lead CLK for Q to take it, over 74 mismatch samples at tt for each edge of D. Each sampler of a deck follows its own bisection to 0.1 ps, and the runs go through ngspice's shared library so that each transient moves D without loading the models again. The bench fails if the spread disagrees with a sensitivity estimate by more than 25%, or if the spread of the library's sampler passes its limit. `make sampler-offset-kit` runs `sky130_fd_sc_hd__dfxtp_1` on the same bench, and `make sampler-sizing-study` runs the sampler bench and the offset bench on the sampler's sizings of `benches/sampler_sizings/`, which `make sampler-sizings` generates and extracts, and weighs them (`benches/sampler_sizing.py`).

`make stage-mc` runs the stage mismatch bench (`benches/stage_mc.py`), part of `make check`. Its taps carry a capacitor equal to the sampler's D charge over swing, checked against the extracted sampler on ten paired seeds, and the routed block's wiring from the committed `benches/tap_wiring.toml`. `make stage-loads` (`benches/stage_loads.py`) times one Monte Carlo sample with each tap load and compares their nominal stage delays at tt and ss. `make twins` extracts capacitance-only twins of `dly_inv_4` and `tdc_samp_dff_1` (`benches/twins/twins.toml`) for the loads and the tap wiring. The benches load a copy of the kit's model section that holds only the transistors their decks name, written under the system's temporary folder. `make sizings` generates the alternative delay-stage sizings of `benches/sizings/` and extracts them for the stage bench. `make views` copies the generated `.mag`, LEF and Verilog files to their committed places in `cells/NAME/` and the Liberty files to `lib/`. `make lef-views` streams the committed layouts and copies only the LEF files, and `make views` runs it after copying the layouts. `make lib-views` copies only the Liberty and Verilog files. A source change must be committed with its views, because sign-off compares each committed view with the one just built.

## Tools

| tool | used for |
|---|---|
| `signoff` | the project's sign-off (DRC, LVS, extraction, LEF, abutment, originality, logic, Liberty and arcs against ngspice, rebuilt views) |
| Magic, netgen, ngspice, KLayout | run by `signoff` and by the stream script, and ngspice by the characteriser and the benches too |
| ngspice's shared library (`libngspice.so.0`) | the sampler offset bench, through Python's ctypes |
| CMake, g++, Boost, toml++, GoogleTest | the `beadline` tool and its tests (`.ci/run` installs them) |
| Python 3 with pytest, pytest-xdist and the klayout module | the characteriser under `char/`, the wiring capacitance scripts, the stage mismatch bench, the sampler bench and the sampler offset bench under `benches/`, the block's picture, and their tests |
| OpenSTA (`sta`) | reads both corner Liberty files in one session in the tests |
| Yosys, OpenROAD and the OpenROAD flow scripts' sky130hd platform (`FLOW_HOME`) | the routed block: elaboration, place and route, and the technology LEF and tracks |

`PDK_ROOT` must name the folder that holds `sky130A`, and `FLOW_HOME` the `flow` folder of the OpenROAD flow scripts.

Only a last line of `SIGNOFF PASS` from `signoff run signoff/beadline.toml` is signed off. `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`, which also lists every cell, fault, bench and study item that is not built yet. No release is cut while it holds a row.
