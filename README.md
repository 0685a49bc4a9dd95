# mamlog

mamlog sizes merged RF front ends by geometric programming over monomial device models, after the thesis "Design of an LMV (LNA-Mixer-VCO) cell for radio frequency applying geometric programming" (Rueda Guerrero, Universidad Industrial de Santander, 2010). It targets IHP SG13G2, checks its predictions against ngspice, and writes SPICE and GDS from one sized instance. The first product is a current-mode LMV tile for 2.40 GHz to 2.48 GHz from 1.5 V.

## Getting started

On a fresh machine of the project's kind, two commands do everything. The first sets up the Python environment and builds every netlist and layout of the default design `designs/lmv.toml` into `build/`:

```
make setup build
```

The second runs the unit tests and then the sign-off of the tile:

```
make test
```

`make test` runs `pytest`, which prints each listed miss (a strict expected failure) with its reason, then `signoff run signoff/lmv.toml` on what `make build` has just written, and then `make edges`, the DRC and LVS of the edge sizings described under Floorplan. Only `SIGNOFF PASS` on the last line of that run is signed off. `SIGNOFF OPEN` means that every failure is an item of `signoff/pending`, which the run prints with its reason. The run prints only the rows that match its own items, so `make test` ends by printing the whole of `signoff/pending`, the rows of unbuilt parts and of the monitor included.

## Tools

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off: the kit's DRC and LVS, extraction, the benches against the specification, the rebuilt views |
| Python 3.12 with numpy, scipy, sympy, spicelib, gdstk, klayout, optuna, pytest | the sizing tool and its tests (installed by `make setup` into `.venv`); spicelib runs ngspice for the device sweeps |
| ngspice | the simulation tests, with the kit's `.spiceinit` copied into each run folder |
| IHP SG13G2 under `$PDK_ROOT` (default `/opt/pdk`) | PCells (SG13_dev), ngspice models, DRC and LVS decks |
| GNU make, rsync | the build; `make lock` copies the specification's lock into `signoff/` |

The kit's PCells are imported in plain Python through the `klayout` package, so no KLayout GUI is needed.

## Design flow

A sized instance (`designs/lmv.toml`, read by `mamlog.design`) is the only input of the writers. Every value is checked against the kit device's legal range when the instance is loaded, and a bad value stops the build with the field's name before any file is written.

| Command | Writes |
|---|---|
| `mamlog build designs/lmv.toml --cells build/cells --gds build/gds` | every schematic and every layout |
| `mamlog netlist` | the schematics alone (`make views` rewrites the committed `cells/`) |
| `mamlog layout` | the layouts alone |
| `mamlog fit` (`make fits`) | the device sweeps and their fits, `models/fits.toml` and `doc/fits.md` |
| `mamlog commutation` (`make commutation`) | the frozen commutation factor, `models/commutation.toml` |
| `mamlog size` (`make size`) | the GP's sized instance, `designs/lmv.toml`, and its prediction table |

The schematics in `cells/` are generated files and are committed. Sign-off holds them equal to a fresh build. GDS files are never committed. Each netlist's first line names the design by its path from the project root (the nearest folder above the design whose `pyproject.toml` is mamlog's), so `designs/lmv.toml`, `./designs/lmv.toml` and `../designs/lmv.toml` from `tests/` give the same file.

A build draws every layout and formats every file in memory before it writes any. Each file is then written under a hidden temporary name in its folder and renamed into place. A failure at any point, KLayout's included, puts back what was there, removes the folders that the run made, and ends in one `mamlog: ...` line with a non-zero exit. The kit's PCell library is imported with a temporary folder of the process's own, because its loader writes fixed file names into the temporary folder and builds side by side would otherwise collide.

## Cells

| Cell | Contents | Ports |
|---|---|---|
| `lmv_gm` | Q1 (npn13G2) inside a closed substrate ring, C_ex from base to emitter, Ls (inductor2) from emitter to VSS, base bias rppd | `rf com vbb vss` |
| `lmv_core` | `lmv_gm`, switching pair M2/M3 (sg13_lv_nmos), cross-coupled pair M4/M5 (sg13_hv_nmos), centre-tapped tank (inductor3) with an optional fixed cap_cmim across it, two inversion-mode varactors (sg13_hv_nmos, source and drain on `vtune`, bulk on VSS) AC-coupled to the tank through cap_cmim and biased from `vvar` through rppd, LO coupling cap_cmim with gate bias rppd, IF load R_L with C_IF | `rf ifa ifb vtune vbb vlo vvar vdd vss` |

Until the bias cell exists, the three bias voltages (`vbb` for the base of Q1, `vlo` for the gates of M2/M3, `vvar` for the varactor gates, each referred to VSS) are ports of `lmv_core`.

The kit's sg13_hv_svaricap is not used. Its well diode stops every transient at the first time point from about 53 C up, so neither hot corner could be simulated. `tests/cases/probes/svaricap_hot.spice` holds the single-device case, and `tests/test_probes.py` reruns it at 27, 50, 60 and 85 C.

### Model cards and the instance form

The RF devices use the kit's RF model card, selected in the schematic by `rfmode=1`. The card adds a gate resistance offset to each instance whatever its finger count (35 ohm in sg13_hv_nmos, 40 ohm in sg13_lv_nmos) and a fringe capacitance that `pre_layout` scales, so it is true only of the device as drawn. Each RF device is therefore sized as a count of identical instances (`instances` in its record, beside `width` and `fingers`, which are totals), drawn as that many RF PCells and netlisted as that many lines, each with its own name and `rfmode=1 pre_layout=1` (`XM4_1` to `XM4_7`). A netlist never writes `m`. `pre_layout=1` is the card's default and is written because an extracted netlist will set it to 0, where the wiring capacitance takes the place of the estimate. A record whose count is 0 or does not divide its fingers, or that puts more than 40 fingers in one instance (the RF PCells' limit), is refused by field. An rfnmosHV finger must be at least 0.33 um wide, not the 0.30 um of nmosHV.

| Device | Subcircuit | Card | Drawn as |
|---|---|---|---|
| M2, M3 | sg13_lv_nmos | RF (`rfmode=1`) | rfnmos |
| M4, M5 | sg13_hv_nmos | RF (`rfmode=1`) | rfnmosHV |
| varactors XCvp, XCvn | sg13_hv_nmos | RF (`rfmode=1`) | rfnmosHV |
| Q1 | npn13G2 | no `rfmode` in the kit | npn13G2 |
| capacitors, resistors | cap_cmim, rppd | no `rfmode` in the kit (cap_rfcmim, the kit's RF capacitor with its own guard ring, is not used) | cmim, rppd |
| spirals | inductor2, inductor3 | none in the kit; our own model, `models/spiral.spice` | inductor2, inductor3 |

The kit's LVS ignores `rfmode` and merges parallel devices, so the instance form is held by the instance check below.

### Floorplan

The quad sits on the vertical axis of `lmv_core` with `lmv_gm` below it, flipped so that Ls points away from the quad. Each RF device is drawn as its instances, one kit RF PCell for each (rfnmos for M2 and M3, rfnmosHV for M4, M5 and the varactors), each with its own gate ring and guard ring, Metal2 over its rows and `rfmode=1`. Both rings are closed Metal1, so each instance sits in a unit cell of its own that also holds the routes that take its rows and its gate out on Metal2 and above. The units of a device are stacked into a column beside the axis, and the other device of the pair is the same column mirrored about the axis. The switching pair sits at the bottom of the quad and the cross-coupled pair above it:

- Source and drain rows leave each instance sideways on Metal2, one kind toward the axis and the other out to an IF spine on the outer side.
- The sources of M2 and M3 cross the axis into the mirrored instance, and a Metal3 strap on the axis takes `com` down to the collector of Q1. Their drains run out to the IF spines.
- The drains of M4 and M5 end on a spine beside the axis, stacked up to Metal5, and their sources run out to the IF spines. The Metal5 over the pair carries each drain out to its column, in bands no taller than 25 um so that it needs no slits (Slt.c).
- The gates of both pairs are contacted on the top and bottom sides of each gate ring and joined by a Metal3 spine over the channels. Each cross gate rises above the pair to the other side's drain column, one on Metal4 and the other on Metal3.
- Every guard ring is joined on Metal1 to the rings above and below it and to the axis, and Metal1 along the axis joins the columns of the tile. `vss` is labelled there.

Above the quad the two varactors sit back to back on the axis. Every row of each instance crosses the axis into its mirror image, so the RF currents of the two sides, which are in antiphase, close on those rows. One Metal3 strap on the axis joins all the rows, and `vtune` meets it only at its midpoint, on Metal4 that rises to TopMetal2 above the buses, where it is labelled. Each gate is contacted on the outer side of its gate ring, and a Metal2 plate stacked up to Metal4 joins the gates of a column and runs out on Metal4, under the drain columns, to its coupling capacitor. When the design has a fixed capacitor it sits on the axis above the varactors, between the Metal5 drain columns that carry the tank nodes up to the TopMetal1 buses. Each coupling capacitor hangs from its bus beside its varactor, and each LO coupling capacitor sits beside the quad, close to its switch gate. The tank spiral sits above the buses.

Every part is placed from its size, and the floorplans grow with the parts:

- In `lmv_gm`, C_ex and the base resistor grow from the base row away from the quad, with the resistor left of C_ex, or left of Ls once it is long enough to reach Ls. Ls moves up to clear C_ex.
- Each column is as tall as its instances, and the quad and the varactors widen with the finger width. The drain columns move out when C_fixed is wider than they leave room for.
- The buses and the tank move up as C_tune, R_tune, C_lo, C_fixed and the varactors grow. R_tune may be longer than C_tune, and then a Metal5 spur joins its lower head to the plate.
- The switch gates leave the top of the switching pair on Metal3, cross the IF spines and run out on Metal2. R_lo hangs from that wire outside the quad and everything of `lmv_gm` beside it. Its `vlo` bus sits below it, above Ls, or below the whole of `lmv_gm` when R_lo is long enough to reach Ls.
- R_L and C_IF sit right of R_lo and of `lmv_gm`, both growing down.

The kit itself bounds some sizes, and a design past one is refused by `mamlog.design` with the field's name before anything is drawn:

| Device | Bound | Why |
|---|---|---|
| cap_cmim | each side at least 2.4 um | below it the PCell fits one TopVia1 column and draws a 1.26 um TopMetal1 plate, under TM1.a (1.64 um) |
| cap_cmim | at most 8 pF by the kit's formula | the PCell's Cmax, with the area and perimeter terms and lwd |
| inductor2, inductor3 | width at most 29.99 um | TopMetal2 of 30 um needs slits (Slt.c), and the kit's DRC flags the corners of a 30 um spiral |
| inductor2, inductor3 | spacing on the 0.01 um grid | the PCells halve it in the crossings and leads, and an odd 5 nm step draws TopMetal2 and TopVia2 off the kit's grid |
| inductor2, inductor3 | spacing at most 10 um | practical; from 11 um a one-turn inductor2 of 2 um width has a TopMetal2 notch (TM2.b) |
| inductor2, inductor3 | nofill octagon at most 400 um across | GFil.i; the octagon is the outer turn plus 30 um on each side |
| inductor2 of two turns or more, inductor3 | at least 0.02 um beside the TopVia2 columns of each crossing | the PCell fits round((w + 0.06) / 1.96 - 0.5) vias across a crossing, and the kit's DRC flagged TV2.c at 0 um and 0.015 um and passed from 0.02 um |

The RF PCells leave the rows of a narrow finger short. They draw a row's contact from a finger of 0.36 um, its Via1 from 0.39 um and enough Metal1 for M1.d (0.09 um²) from 0.425 um, and below that the unit adds what is missing: the contact, the via and Metal1 above and below the row. That draws the kit's least rfnmosHV finger of 0.33 um. An rfnmos finger needs 0.3 um for its contact (Cnt.c), and at L = 0.13 um its rows leave only 0.23 um between them, so its Metal1 meets M1.d from 0.375 um. `mamlog.design` takes rfnmos fingers down to the kit's 0.15 um, and the layout refuses a finger that it can't contact with the field's name before anything is written.

Apart from that, every size inside the kit's bounds is drawn.

`tests/test_layout.py` draws a sizing for each size that once broke the layout or was refused by a bound that is gone. `make edges`, which `make test` runs after the sign-off of the default design, builds each sizing of its `EDGES` list from `tests/cases/layout/` into `build/edges/NAME`, runs `mamlog check` on it and then `signoff run signoff/lmv.toml --only drc,lvs` as `lmv-NAME`, with `[vars]` pointing the layouts and schematics at that folder. A failure of any check fails CI. Each sizing's first lines say what it changes:

| Sizing | Parts at the edge |
|---|---|
| `least` | every part at its least size: cap_cmim 2.4 um, rppd 0.5 um, one emitter, the least spirals, one instance of one finger in each pair and each varactor, 0.33 um in rfnmosHV and 0.375 um in rfnmos |
| `most` | every part at its largest: cap_cmim at 8 pF, rppd 10 um by 500 um, ten emitters, spirals with a 400 um nofill octagon, two instances of the largest RF PCell (40 fingers of 10 um at L = 10 um) in each pair and each varactor |
| `long` | the sizes that once broke the layout (C_ex 8 um long, R_base 100 um, R_lo 200 um) with R_tune and R_L 200 um and C_IF at 8 pF |
| `edge` | C_fixed 22.4 um wide, which moves the drain columns out, and C_tune 2.4 um wide |
| `jog` | a random sizing whose IF runs once dropped onto the IF load's column, with 89 one-finger varactor instances |
| `large`, `small`, `varied` | large and small parts of `lmv_core`, and a second sizing of every cell |
| `one` | one instance of one finger in each pair and each varactor |
| `hundred` | 100 instances of one finger in each pair and each varactor, the most that `mamlog.design` takes |
| `apart` | two-finger devices drawn as two instances, at fingers whose rows the PCell leaves without a contact or a via |
| `fixed`, `nofixed` | 13 varactor instances, with a 6 um C_fixed and without one |

Outside CI, `tests/random_sizings.py 30 FOLDER --seed 21` wrote 30 sizings drawn at random within the ranges of `mamlog.design`, with up to 98 instances of a device and a C_fixed in 12 of them. Each was built, checked with `mamlog check` and run through `signoff run --only drc,lvs` on commit 5e29982. 26 were clean in all three. The layout refused the other four at the build with the field's name, because their rfnmos fingers (0.22 um to 0.3 um) are narrower than it can contact. A random draw is a score and gates nothing.

### Instance check

The kit's LVS merges parallel devices, reads only W and L, and ignores `ng` and `rfmode`. In runs outside CI it passed one device of 36 fingers against 36 instances of one finger, two parallel rfnmosHV against one of twice the width and against `m=2`, an rfnmosHV against `rfmode=0` and a plain nmosHV against `rfmode=1`. The RF cards add their gate resistance once per instance, so we hold the MOS PCell instances of each layout to its netlist with a check of our own:

```
mamlog check --gds build/gds --cells build/cells [CELL ...]
```

For each cell (every cell of the tile by default) the check flattens the layout and the netlist below the cell, subcells from their own files included, and compares the two multisets of MOS devices by kind, fingers, finger width and L. Every device that one side holds more often than the other is named with both counts. The kind is a PCell of SG13_dev:

| Netlist | PCell |
|---|---|
| sg13_lv_nmos, no `rfmode` or `rfmode=0` | nmos |
| sg13_lv_nmos, `rfmode=1` | rfnmos |
| sg13_hv_nmos, no `rfmode` or `rfmode=0` | nmosHV |
| sg13_hv_nmos, `rfmode=1` | rfnmosHV |

On the layout side the kind is the PCell that the GDS context names for the cell, and not the cell name, because KLayout numbers the variants of a PCell (`rfnmosHV`, `rfnmosHV$1`) in the order they were made. Fingers, finger width and L are measured on the shapes stored in the file, one channel for each GatPoly over Activ inside the instance. Note that KLayout rebuilds every PCell variant from its parameters when it reads a GDS with SG13_dev registered, and drops the stored shapes. The check therefore reads the file a second time without KLayout's context cell and measures that copy.

Each of these also fails the cell:

- a variant whose drawn fingers, width or L disagree with its `ng`, `w` and `l`, whose `m` is not 1, or, for an rf PCell, whose `rfmode` is not 1
- an instance placed magnified or at an angle other than a multiple of 90 degrees
- an HV kind with a channel outside ThickGateOx, or an LV kind with one under it
- an rf PCell without its own closed p+ Activ ring around its channels, or a plain PCell with one
- a channel of GatPoly over Activ (fill datatypes included) outside every recognised MOS PCell, and instances whose channels overlap
- `m` other than 1 on any netlist line
- a missing or garbled GDS or netlist, a GDS without the cell, an unparsed netlist line or an unknown subckt

The check prints one line a cell, `pass` or each fault, and exits with 1 on any fault. npn13G2, cap_cmim, rppd, inductor2 and inductor3 are passed over. The check compares multisets per cell and does not look at nets, so which nodes each instance connects is left to the kit's LVS, which sees the merged devices. `make test` runs it on the default design after the build and on each edge sizing before its sign-off.

### Sizes

`designs/lmv.toml` is hand-sized and the GP will replace it. Each RF device takes the most fingers in one instance that keep the instance's Q at 2.44 GHz and tt at 15 or more, and the instance count follows from the device's fingers. For the varactor the Q is that of the series RC at vtune = 0 and V_GS = 1 V, and for each pair that of its gate at the pair's operating point (2.4 mA split between the sides, V_DS 0.7 V on M4/M5 and 0.2 V on M2/M3). `tests/test_instance_form.py` holds the design to the rule with direct ngspice runs of one instance, whose figures below were printed in a pytest run on commit 43349c6:

| Device | Instance | Q of one instance | Q with one finger more | Instances |
|---|---|---|---|---|
| varactor, each side | 3 fingers of 10 um, L 0.45 um | 16.8 | 14.1 | 9 (270 um) |
| M4, M5 | 3 fingers of 10 um, L 0.45 um | 16.3 | 14.2 | 7 (210 um) |
| M2, M3 | 8 fingers of 5 um, L 0.13 um | 27.3 | | 1 (40 um) |

The tank was then re-sized for the band at the four corners. The instance form carries more capacitance than one device of the same width, both in the varactors and in the cross pair, so the third probe's tank (varactors of 360 um in 36 fingers, C_fixed 6 um square, inductor3 of 6 turns at d 110 um) would ring low. The design has inductor3 of 6 turns (w 6 um, s 2.1 um, d 103 um, 7.3 nH), nine varactor instances a side, C_tune 60 um square, R_tune 0.5 um by 40 um and no fixed capacitor, because the kit's least legal cap_cmim (2.4 um square, 9 fF) is more than the tank needs. The rest is sized from the architecture's figures (Q1 with 8 emitters, C_ex about 1 pF, Ls about 0.65 nH), and the transient of the core below gives the band at each corner.

## Device fits

`make fits` sweeps every device of the tile in ngspice at the four corners of the locked limits and fits monomials K x1^a1 x2^a2 x3^a3 to each figure by least squares in log space (`mamlog.fit`). It writes the sweeps to `build/fit/`, every coefficient with its range and errors to `models/fits.toml`, and one table of every fit to `doc/fits.md`. Both files are generated and committed.

A fit holds inside the box of its sweep and refuses a point outside it, naming the variable and giving the value and the bounds to every digit needed to tell them apart. A spiral fit also refuses every geometry that `mamlog.design` refuses (an odd inductor3, a diameter under the kit's least for its width and turns, a nofill octagon over 400 um), with the design's own message, because its box holds many geometries that the kit can't draw. Its points, and so its errors, are the legal geometries of the grid only.

Each ngspice run is driven through spicelib, with one thread and one run folder for each worker and a fixed count of workers (`JOBS`, all cores by default). A transistor is swept in two runs. A DC sweep of V_BE or V_GS at each output voltage finds the input voltage of every current of the grid, by interpolation in log current, and an AC run then biases two copies at those voltages, one driven at its input and one at its output, so that one run gives the whole admittance matrix. A run that ngspice fails, a current that the DC sweep never reaches, a missing data line or a value that is not finite stops the target and names the run's log. The sweep file holds the grid's target current, so that every point lies on the fit's box, and the AC run's operating current must lie within 0.1% of it (the largest miss in a rerun of the transistor sweeps on commit d1ada55 was 0.03%).

We run the ngspice that PATH gives (`mamlog.fit.runs.ngspice`), in the fits and in the tests alike, although spicelib on its own picks `/usr/local/bin/ngspice` ahead of PATH. `mamlog fit` prints that path and the version line of `ngspice -v` before the sweeps, and the message of every failed run names the executable along with the log. Each `mamlog fit` runs its decks in a fresh folder `build/fit/runs/fit-*/`, and each call of the runner in a fresh `run-*` folder inside it, so two `make fits` at once never write over each other's decks, logs or sweep files (a sweep file is written under a temporary name and renamed). The folder is removed when the sweeps are written, and kept when a run or a sweep fails, whose message names it.

| Sweep | Variables | Held fixed | Figures |
|---|---|---|---|
| npn13G2 | emitters 3 to 10, I_C 0.8 mA to 3 mA, V_CE 0.3 V to 1.1 V | substrate on the emitter | gm, C_be, C_bc, r_b, V_BE |
| sg13_lv_nmos, one instance | fingers 1, 2, 4, 8, 16, I_D/W 10 uA/um to 60 uA/um, V_DS 0.1 V to 0.5 V | L = 0.13 um, 5 um fingers, V_SB = 0.5 V | gm, g_ds, C_gs, C_gd, C_db, r_g, V_GS |
| sg13_hv_nmos, one instance | fingers 1, 2, 4, 8, 16, 32, I_D/W 3 uA/um to 24 uA/um, V_DS 0.3 V to 1.2 V | L = 0.45 um, 10 um fingers, V_SB = 0.7 V | as above |
| varactor, one sg13_hv_nmos instance with source and drain on vtune and bulk on VSS | fingers 1, 2, 3, 4, 6, 9, 12, 18, 36, L 0.45 um to 0.6 um, V_GS -2 V to 2.5 V in 0.125 V steps | 10 um fingers, vtune at 0, VDD/2 and VDD of each corner | series C and R at 2.44 GHz |
| inductor2, inductor3 (the spiral model, no corners) | diameter 40 um to 300 um, width 2 um to 15 um, turns 1 (inductor3 2) to 6 | spacing 2.1 um | L, R, C_ox, R_sub, C_sub, the shunt conductance G_sh of one side at 2.44 GHz, and k of inductor3 |

gm, g_ds and the capacitances are taken from the admittances at 1 GHz, where the HBT's self-heating has settled and the gate resistance does not yet show (C_be is Im(Y11 + Y12)/omega, C_bc is -Im(Y12)/omega and C_db is Im(Y22 + Y12)/omega). r_g is Re(1/Y11) at 2.44 GHz with the drain shorted, so it holds the channel's distributed resistance as well. r_b is the high-frequency limit of Re(1/Y11), extrapolated from 2.44 GHz and 9.76 GHz on the assumption that the part above the limit falls as 1/f^2, so it holds the emitter resistance as well. The varactor's C and R are those of a series RC at 2.44 GHz.

A single monomial can't follow the varactor's C-V curve, so C and R are fitted in pieces of V_GS. Each run of the V_GS grid is halved until its largest error is under 5% or it holds three points, and each piece takes V_GS + 3 V as its variable. `mamlog.fit.table.varactor` picks the piece that holds a given V_GS, the first one where two pieces meet.

The whole target took 56 s with three workers (`--jobs 3`) on commit d76d4b2, 2.5 core-minutes of user and system time, most of it in ngspice. Two runs of the whole check (`mamlog fit --check --jobs 3`) on commit d1ada55 took 57 s and 56 s, 2.5 core-minutes each.

### Instances

The kit's RF cards (`rfmode=1`) add a gate resistance offset `rgo` to each instance whatever its finger count (35 ohm in sg13_hv_nmos, 40 ohm in sg13_lv_nmos) and a fringe capacitance `cfrw` that the instance parameter `pre_layout` scales. A fit of the whole width would therefore hold for one way of drawing the device only. The fits are made for a tile that draws the varactors and both MOS pairs as N identical RF PCells, netlisted as N instance lines and not with `m`, so every MOS and varactor fit is of one instance against its finger count at a fixed finger width. Every MOS instance line of the sweeps writes `rfmode=1 pre_layout=1`, as the schematic does. The MOS current is fitted per um of width (the fingers times the finger width), so that one box of the grid covers every instance.

`mamlog.fit.forms` gives a device of N instances from the fits of one. It takes the device's fingers in all and N, and gives C, gm, g_ds, C_gs and C_gd times N, R and r_g over N, and V_GS as of one instance. It refuses N below 1 and a finger count that is not a whole multiple of N. The tile's present sizes (8 fingers an instance in the lv switch, 3 in the hv cross pair and in the varactor) lie inside the boxes, and the GP may choose other counts within them.

The same 360 um of varactor differs a great deal between the two forms. At tt, vtune = 0, V_GS = 1 V and L = 0.45 um, one instance of 36 fingers gives 0.757 pF and 36.9 ohm (a Q of 2.3 at 2.44 GHz), and 36 instances of one finger give 1.058 pF and 2.42 ohm (a Q of 25), in the direct runs of the tests on commit d1ada55. In the sweep of commit d76d4b2 one instance of 2, 3 and 4 fingers gives a Q of 20.3, 16.8 and 14.1. The design review holds the varactor's loss as finding F1.

### Errors

384 of the 473 fits of commit cae7270 have a largest error above 10%, and `doc/fits.md` gives each one's range and worst point. Most lie at an edge of the grid:

| Fits | Largest error | Worst at |
|---|---|---|
| npn13G2 gm, C_bc, r_b | 10% to 15% | 3 emitters, 3 mA (high injection) |
| lv gm, g_ds | 24% to 43% | mostly V_DS 0.1 V and 0.2 V, where the switch is in triode |
| lv C_gs, C_gd | 18% to 21% | 2 and 4 fingers at 60 uA/um and V_DS 0.1 V |
| lv r_g | 15% to 16% | 1 and 4 fingers at 10 uA/um and V_DS 0.5 V |
| hv g_ds | 51% to 56% | one finger at 24 uA/um and V_DS 0.3 V |
| hv gm, C_gd, r_g | 9% to 36% | 32 fingers at 24 uA/um and V_DS 0.3 V (r_g at 0.6 V) |
| varactor C | above 10% in 139 of 192 pieces, at most 36% | 36 fingers at L = 0.6 um in depletion, and one finger at the knee |
| varactor R | above 10% in all 192 pieces and above 50% in 8, at most 85% | one finger at L = 0.6 um at the knee, V_GS 0.5 V to 0.875 V |
| lv and hv C_db | 43% to 84% | two fingers at the top of the current density and the least V_DS |
| inductor2 R and C_ox | 11% | 60 um, 3 um, 6 turns |
| inductor2 and inductor3 G_sh | 51% and 43% (RMS 6% and 5%) | the least diameter and width |

Errors within one part in 10^9 of the largest rank as equal, and the first of them is the worst point, so that rounding noise in a rerun can't move it. V_GS does not depend on the finger count in the MOS fits, so their worst point names one finger.

The varactor's R of one instance is about `rgo` + r/n for n fingers, which a monomial in n follows poorly. At tt, vtune = 0, V_GS = 1 V and L = 0.45 um the sweep gives 87.1 ohm at one finger and 36.9 ohm at 36 fingers. The fit of R (piece 10) is 10% low at one finger, within 5% from 2 to 12 fingers, 11% low at 18 and 24% low at 36 fingers, where the piece states 27%. In depletion R is off by up to 41% and in strong inversion (V_GS from 1.375 V) by 15% to 19%.

The errors above 50% do not come from the finger count. At the knee the R of a one-finger instance peaks sharply (239 ohm at V_GS = 0.625 V against 96 ohm at 0.375 V and 93 ohm at 1 V, L = 0.6 um, tt, vtune = 0), while that of 36 fingers falls steadily, and a piece of three V_GS points can't follow the peak. In fits of each finger count on its own, made once outside the target from the sweeps of the check on d1ada55, the worst R piece still kept 48%, and two pieces in the finger count left 59%. hv g_ds kept 53% with each finger count on its own and fell to 18% with each V_DS on its own. Pieces in the finger count are therefore not added. g_ds and the triode edge of the switch would need pieces in V_DS like the varactor's, and the knee of the varactor's R a finer V_GS grid.

A first grid (1 to 10 emitters and 0.5 mA to 4 mA, MOS currents over 3 uA/um to 60 uA/um, varactor L to 1 um) gave errors up to 60% and some currents that the HBT never reached at 0.3 V. The grids above are narrowed to the ranges that the tile uses.

### Checks

The table is read whole before it is used. A missing, unknown or garbled field, a constant that is not positive and finite, variables other than those of the device's sweep, a range whose low end is not below its high end, a worst point outside the range, an RMS error above the largest error, a name that its device, quantity, corner and piece do not give, a name given twice, or varactor pieces that do not follow one another over V_GS each fail the load with the entry's name. A sweep file must hold exactly the sweep's count of points.

`mamlog fit --check` runs the sweeps again and compares every field of every entry with the committed table, in both directions, so an entry that the rerun does not make fails as well as one that the table lacks. Numbers must agree to one part in a million, and exponents also to 1e-9 absolute, so that an exponent near zero compares by its effect. The whole check also holds the table of `doc/fits.md` equal to the one that `models/fits.toml` gives. With `--only` it compares the entries of the sweeps named and says how many it left out. The order of the entries and the first line of the table, which names the run, are not compared.

`tests/test_fit.py` runs the whole check once, every sweep of the target, so a stale table fails CI. It alters a copy of the table in one field of each kind (constant, exponent, shift, range, vtune, piece, errors, worst point, point count, unit), adds a duplicate, an extra entry and an extra piece, removes an entry, and each copy must fail while the clean table passes. Two planted patches in `tests/cases/fit/`, applied to a copy of the package, move the lv bulk bias from 0.5 V to 0.4 V and double TopMetal2's sheet resistance, and the check of the sweep concerned must fail on each. A test runs the sweep runner against a stand-in for ngspice and holds every MOS instance line of every deck to `rfmode=1` and `pre_layout=1` without `m`.

The tests also compare swept points with direct ngspice runs of decks in `tests/cases/fit/`, the 36 instances of one finger written as 36 instance lines. In the run on commit d1ada55 both agreed to the digits printed: gm 63.21 mS and C_be 37.21 fF of npn13G2 with 8 emitters at 2.4 mA and 0.5 V, and at tt, vtune = 0, V_GS = 1 V and L = 0.45 um 0.7570 pF and 36.94 ohm of one varactor instance of 36 fingers, and 1.0576 pF and 2.420 ohm of 36 instances of one finger. The direct runs must lie within 5% of 0.757 pF and 36.9 ohm and of 1.058 pF and 2.42 ohm, so that a lost `rfmode` or a lost division of `rgo` fails. The instance forms of the fits must lie within the largest error that the piece used states. In that run C was 4.2% and 8.3% low and R 23.7% and 10.2% low, where piece 10 of tt at vtune = 0 states 11.2% for C and 27.1% for R. The other tests recover a known monomial from synthetic points, pick the worst point in both orders, scale the instance forms both ways, and refuse a missing, short, long or garbled sweep file, a garbled table, a failed run, a missed bias current, a point outside a range, an instance count below one and a finger count that the instances do not divide.

## Sizing

`make size` (`mamlog size`) sizes `lmv_gm` and `lmv_core` by geometric programming over the fits of `models/fits.toml` and the frozen commutation factor of `models/commutation.toml`, writes the sized instance to `designs/lmv.toml` through `mamlog.design`, and prints every figure that the GP predicts in a table with an empty ngspice column for the benches to fill (`build/size/predictions.md`). The records that the GP does not size (the base resistor of Q1, the bias resistors of the varactors and of the switch gates) are taken from the design given as `--base`. An infeasible problem ends with the names of the constraints that bind and writes nothing. `tests/cases/gp/hand.toml` keeps the hand-sized design as the tests' start point, whatever `make size` writes.

### Noise derivation

`mamlog.noise` derives the noise factor in sympy from the node equations of the thesis's small-signal circuits, and `tests/test_noise.py` holds each result against the printed equation term by term. Under equation 29 the MOS stage of figure 5 gives equation 30, with c = -j0.395 (the printed 0.79 is 2|c|) and alpha = 0.8. The gate term of equation 26 lacks the 1/(5 gamma) of g_g, so equation 30 is the consistent one. Equations 37 and 43 follow from equations 31 to 42 with G_LMV = G_LNA 2/pi at the match of equation 4, and the large-signal G of equations 34, 36 and 42 is taken as printed. Equation 56 follows from equations 44 to 55 with Gamma_rms^2 = 0.5, reading the pair's noise in equation 45 as that of both devices. Its drain term lacks gamma, and R_L/(omega0^2 L) should read R_L/(omega0^2 L^2). The GP form uses both corrections. The thesis gives no gamma or delta, so the long-channel values 2/3 and 4/3 are used.

For Q1 the module gives two forms of the LNA stage. `lna_signed` is the exact noise factor of the stage as drawn, with C_ex from the base pin to the emitter outside r_b, the circuit at its temperature and the source at T0 = 290 K. `lna_worst`, the GP's form, moves C_ex behind r_b (C_in = C_be + C_ex) and takes that circuit's correlation term, -omega^2 C_in (L_g + L_s) / (g_m R_s), at its worst sign. No resonance condition is used.

| At tests/cases/noise/q1.spice (8 emitters, 2.39 mA, tt, 27 C) | F - 1 | NF |
|---|---|---|
| ngspice .noise | 0.468 | 1.67 dB |
| `lna_signed`, operating point of the same run, r_e in R_Ls | 0.442 | 1.59 dB |
| `lna_worst` | 1.092 | 3.20 dB |

The test allows 10% of F - 1. These figures are from `pytest tests/test_noise.py` on commit 3803511. The move of C_ex behind r_b overstates r_b's share of the noise when C_ex is much larger than C_be, so the GP form is about 2.5 times the exact F - 1 at that point.

### The GP

`mamlog.gp.solver` solves a problem in log space with scipy's SLSQP. Every posynomial becomes a log-sum-exp, so a problem of posynomial constraints is convex. A constraint whose right side has more than one term (a signomial) is condensed at the last point to the monomial that touches it from below, so each round's problem lies inside the true one, and rounds are repeated until the objective moves by less than 1e-4 of itself. Equalities between sums are held exactly by the solver. Phase I finds the point of least violation, and an infeasible problem is refused with the constraints that an elastic problem (each constraint with its own slack, the sum of the slacks least) can't meet, the worst first. `mamlog.gp.posy` holds the posynomials as exponent tables, because sympy's expand took 8 s for one compile of the model and this takes 0.06 s.

`mamlog.gp.model` writes the constraint set once over values that are either posynomials (for the GP) or floats (for the predictions and the optuna cross-check), so the two never drift apart. The sizes are the variables, and the sums that appear in a denominator (C_in at each corner, the swing at each corner and end, the varactor's gate voltage at each sample of the swing, and the varactor's capacitance through c_tune) are variables tied to their sums by equalities.

| Constraint | At | Form |
|---|---|---|
| input match, equations 76 and 77 recast for Q1 as drawn | every corner, both band edges | 35 ohm <= Re Z_in <= 70 ohm and abs(Im Z_in) <= 15 ohm, where S11 stays under -12 dB |
| LNA-stage noise factor | every corner | `lna_worst` with its correlation term at its own sign, at most the row less 0.5 dB |
| G_m <= 28 I_C | every corner | DR2 |
| gain at the pins with the board's load | every corner | 2 G_m k R_L R_b / (R_b + 2 R_o) at least the row plus 1 dB, k the frozen commutation factor |
| headroom | every corner | I_B R_Ls + V_CE + V_DS2 + V_GS4 of one device at I_B + I_B R_tank / 2 + ripple + IF swing <= VDD + swing / pi |
| swing | every corner, both ends of vtune | the swing equals 4 I_B / (pi g_tank) (equation 63 per node) and stays under VDD (equation 86) |
| start-up | every corner, both ends | g_m4 b^2 >= alpha_lo g_tank (g_m4^2 + b^2) + g_m2 g_m4^2, b = 2 omega C_IF, alpha_lo = 2 (DR5, `mamlog.startup`) |
| V_LO bounds, equations 80 and 81 | every corner, both ends | the swing at least twice the least swing that switches each pair fully |
| tank, equations 83 and 84 | every corner | the tank reaches 2% past each band edge at its end of vtune, with the varactor's capacitance averaged over the swing |
| tuning gain | every corner | f at vtune = VDD at most 1.2 times f at vtune = 0 |
| total current | | I_B plus the bias block's 0.15 mA at most the row |
| phase noise, equation 56 | tt, vtune 0 | at most the stretch row |
| fit ranges | every fit | every variable of every fit inside its box, each varactor sample inside its piece |
| kit geometry | both spirals | the kit's least diameter for the width and the 400 um nofill outline |

The objective is the DSB noise factor of equation 10 at tt with `lna_worst`, the mixer term and the VCO term.

Notes on the model:

- The tank's capacitance per node holds the spiral's oxide, C_gs + 4 C_gd of the cross pair (equation 50) with its drain junction C_db, which equation 50 leaves out, the switch gates through c_lo, twice the fixed capacitor and the varactor.
- The tank loss is taken per node (to the tank's midpoint): the spiral's series R, the spiral model's own shunt conductance to the substrate, the varactor's series R at its small-signal point, the gate resistances of both pairs, g_ds of M4 and the bias resistors. Equation 54's omega^2 C_ox^2 R_sub overstates the substrate loss tenfold where R_sub is several kohm, so the spiral fits now include the shunt conductance of one side of the pi (`g_shunt`).
- The varactor's capacitance is its first harmonic under the swing, (2/pi) times the integral of C(V0 + a cos t) sin^2 t over half a period, by a five-point Gauss-Chebyshev rule. Each sample takes the fit piece that holds it, and the solver runs again with the pieces past any joint where a sample ends, for at most 12 rounds.
- c_tune and c_lo are held at least 9 times the capacitance that they drive, and the low end of the tank counts them in series.
- Q1's input impedance is that of C_ex from the base pin outside r_b, to first order in omega C_be r_b: Re Z_in = R_Lg + R_Ls + g_m L_s / C_in + r_b (C_be / C_in)^2, Im Z_in = omega (L_g + L_s) - (1 + g_m R_Ls) / (omega C_in). Against an .ac of `lmv_gm` it is within 2% in both parts at tt and ss_hot (`tests/test_gp_model.py`).
- The collector shot noise is 2 kT g_m with the fits' terminal g_m. The npn13G2 card gives 1.137 times that at the point of the noise test.
- Before the tank swings, the cross pair's source sits one V_GS under VDD, and V_DS of M4/M5 in the start-up's fits is that V_GS. Swinging, C_IF holds each IF node near the peak of the gate that conducts.

After the relaxed optimum, the counts are rounded (emitters, turns, fingers and instances, the tank's turns to an even count, the spirals' widths to the nearest that the kit's crossings allow), and the GP solves again with them held. The capacitors become square cap_cmim by the kit's formula and R_L an rppd 2 um wide.

### Predictions

`make size` on commit 9bec92a sized the tile below from the fits of commit cae7270 and the commutation table of commit d87b2c8. It wrote `build/size/lmv.toml`, which is not committed: the committed `designs/lmv.toml` stays hand-sized until the tile's netlist and layouts are drawn from the GP's sizes.

| Record | GP's size |
|---|---|
| Q1 | 10 emitters at 2.77 mA, V_CE 0.30 V |
| C_ex | 20.0 um square (0.60 pF) |
| Ls | inductor2 of 1 turn, 9.11 um wide, d 139.9 um |
| M2/M3 | 9 instances of one 5 um finger |
| M4/M5 | one instance of 13 fingers of 10 um |
| tank | inductor3 of 6 turns, 2.0 um wide, d 141.7 um, and the least cap_cmim (9 fF) across it |
| varactor | 13 instances of one 10 um finger a side, L 0.45 um, vvar 1.30 V |
| c_tune, c_lo, C_IF | 73.0 um, 31.5 um and 72.0 um square |
| R_L, R_o | 248 ohm (the least of the commutation fit's range) and 283 ohm, which the objective does not see, so any value that keeps the gain would do |
| Lg | 6.58 nH off-chip |
| biases | vvar 1.30 V, V_CE of Q1 0.30 V, V_DS of M2/M3 0.19 V |

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| tank at vtune 0 | 2.296 GHz | 2.311 GHz | 2.341 GHz | 2.282 GHz |
| tank at vtune = VDD | 2.555 GHz | 2.558 GHz | 2.588 GHz | 2.543 GHz |
| swing at vtune 0 and VDD | 1.28 V, 1.38 V | 1.29 V, 1.38 V | 1.32 V, 1.43 V | 1.26 V, 1.36 V |
| start-up loop gain at vtune 0 | 3.48 | 3.83 | 3.15 | 3.12 |
| tuning gain at 2.44 GHz | 190 MHz/V | 410 MHz/V | 667 MHz/V | 396 MHz/V |
| worst S11 of the band edges | -23.9 dB | -17.3 dB | -12.4 dB | -15.9 dB |
| gain at the pins, with 2/pi | 27.2 dB | 27.9 dB | 26.6 dB | 26.5 dB |
| gain at the pins, with k | 21.9 dB | 22.6 dB | 21.3 dB | 21.3 dB |
| LNA-stage NF as drawn, GP form | 0.73 dB, 2.82 dB | 0.64 dB, 2.37 dB | 1.11 dB, 3.86 dB | 0.78 dB, 3.09 dB |
| IIP3 of Q1 alone | -12.8 dBm | -12.8 dBm | -11.3 dBm | -12.9 dBm |

At tt the DSB noise figure is 4.22 dB in the GP form and 2.82 dB with the LNA stage as drawn, the phase noise at 1 MHz -113.6 dBc/Hz, and the pushing by the core current -24.6 kHz/uA at the vtune of 2.44 GHz. The core draws 2.77 mA, 2.92 mA with the bias block's budget.

These constraints bind at the optimum: the input resistance's lower bound at ss_hot and the reactance at 2.40 GHz at ff_hot, G_m <= 28 I_C at ff_hot, the switching of M4/M5 at ss_hot and of M2/M3 at ff_hot, the swing's VDD bound at ss_hot at vtune = VDD, the tank's reach to 2.352 GHz at ss_hot, the varactor's capacitance with c_tune in series at every corner, and the commutation fit's range (R_L at its least, C_IF at its greatest). Samples of the varactor's swing also sit at joints of its fit pieces.

We held the model against the hand-sized core's transients (100 ns, with the decks of `tests/test_transient.py`, outside CI on commit 43349c6) in `tests/test_gp_model.py`. Its tank frequencies come within -0.5% to +1.7% at all eight corners and ends, with the cross pair's drain junction counted, and its swing reads 11% to 27% low, because its tank loss reads high. At the hand-sized design the model's pushing is -17.7 MHz/mA, where the fourth probe measured -113 MHz/mA on that form, so most of the pushing through the tank's amplitude regime is not in the model. At the middle point of the commutation factor's reference set the gain at the pins reads 2.3 dB under the conversion run, with k 1.0 dB low (the fit states 11%) and G_m 1.4 dB low.

### Cross-check and speed

`mamlog size --cross-check N` searches the same model with optuna's TPE sampler from a fixed seed for N trials (`make size` takes 1000), with the GP's counts held and each continuous size log-uniform. It searches once over the whole ranges and once in a box of a factor 1.05 about the GP's optimum. A trial is feasible when every constraint holds to 1e-3 in log space, and the run fails if optuna finds a feasible point better than the GP's by more than 1e-3 of the objective. `tests/test_size.py` runs the search in the box with 300 trials.

In the run of `make size` above, the GP took 84.6 s of CPU and 17890 evaluations of its log-space problems to reach 4.221 dB, and a rerun of the same command on commit 90ad821, whose count also holds the elastic problems and any refused rounding, took 70.1 s and the same 17890 evaluations to the same optimum. An evaluation gives the objective or every constraint at once, and the count covers every round and the solves with the counts held. Over the whole ranges optuna found no feasible point in 1000 trials, so the ratio of evaluations over the whole ranges is more than 1000 / 17890 = 0.056 and was not measured. In the box it found 340 feasible points, the best at 4.258 dB, and came within 0.1 dB of the GP's optimum at trial 92 (0.005 times the GP's evaluations), which only shows how small the box is. The search in the box took 107 s of CPU.

### Start-up

At small signal M2 is driven from the tank node that M4 drains and pulls on M4's source, so the switching pair works against the cross pair. With b = 2 omega C_IF the active part presents y = g_m4 (g_m2 - jb) / (g_m4 + jb) at each tank node, a net conductance of -g_m4 F with F = (b^2 - g_m2 g_m4) / (g_m4^2 + b^2). `mamlog.startup` holds F, Re(y) and the loop gain g_m4 F / g_tank, where g_tank is the tank's loss per node, twice its conductance across `tkp` and `tkn`. The GP's start-up constraint is the same algebra as a posynomial.

`tests/test_startup.py` holds Re(y) to 15% of an ngspice .op and .ac at 2.44 GHz (tt) of M2 to M5, c_lo, r_lo, R_L and C_IF as netlisted from the hand-sized design. Q1 is replaced by an ideal 2.4 mA sink, and each tank node is held at VDD by a source that also carries the AC drive. In the run on commit c607541, with g_m2 9.81 mS and g_m4 11.12 mS from the operating point, ngspice gave -10.331 mS against -11.073 mS at the design's 7.79 pF (F 0.996) and -6.024 mS against -5.563 mS at 0.60 pF (F 0.500), in 1.1 s of CPU. The formula leaves out R_L, g_ds, the gate and junction capacitances on the IF nodes, the division of c_lo (0.90) and the fall of g_m at 2.44 GHz, so the printed loop gain reads about 7% high at the design's C_IF. At 0.60 pF the loss through R_L and the gain through the capacitances partly cancel.

### Commutation factor

The GP's gain at the pins is 2 G_m k R_L R_b / (R_b + 2 R_o), with G_m the collector's RF current over the source EMF, R_L the differential load, R_o the series rppd from each IF node to its pin and R_b the board's 10 kohm. k, the IF current in R_L over the collector's RF current, would be 2/pi with ideal commutation. It is fitted once over a fixed reference set and frozen in `models/commutation.toml`, and it is never refitted at a sized point (DR24).

`mamlog.conversion` runs one transient conversion of `lmv_core` at a corner. The bench holds a 50 ohm source of -60 dBm, an off-chip Lg of 3.3 nH with Q = 30, a 100 pF DC block, the series rppd resistors and the board's load (2 pF from each pin to ground and 10 kohm across). The slow nodes (the varactor gates and the base) are settled first in short runs without RF. The RF tone is then placed 1.8 MHz above the settled LO, and the run measures over 640 ns, one IF period. The LO comes from the tank's zero crossings in the same window, the collector's RF current from a least-squares sine fit at the RF, and the IF current in R_L from v(ifa,ifb) at the IF over R_L's resistance, which a copy of the same rppd in the deck gives. The IF and pin fits also hold the LO ripple's first three harmonics. A run that stops early, does not oscillate, or leaves too short a window fails.

`make commutation` (`mamlog commutation`) runs the reference set: the core of `designs/hand.toml` at ss_hot, the gain corner, with R_L of 248 ohm, 597 ohm and 1.50 kohm, C_IF of 4.0 pF and 7.8 pF, and R_o of 198 ohm, 626 ohm and 1.99 kohm (18 cases, each value at tt). It fits k = K R_L^a R_o^b C_IF^c in log space and writes the table with every point. `--check` reruns the set and compares it with the table. The table of commit d87b2c8 came from the runs of commit 976136f, 21059 s of ngspice CPU:

| | K | a (R_L) | b (R_o) | c (C_IF) | largest error | RMS error |
|---|---|---|---|---|---|---|
| k | 10.66 | -0.573 | 0.144 | 0.042 | 11.1% (1.50 kohm, 198 ohm, 7.8 pF) | 6.4% |

k falls from 0.32 to 0.42 at 248 ohm to 0.10 to 0.16 at 1.50 kohm, so the gain at the pins rises only as R_L^0.43 (16.0 dB to 24.5 dB over the set). `tests/test_commutation.py` reruns one reference case (R_L 248 ohm, C_IF 7.8 pF, R_o 626 ohm) in CI and holds its k and gain to the table's to one part in a million, which costs about 19 minutes of one core.

## Simulation tests

### Spiral model

The kit has no inductor model and no field solver is installed, so inductor2 and inductor3 are simulated with a lumped pi model of our own, computed from the PCell geometry. `mamlog/spiral.py` holds it in Python for the tests and the fits, and `models/spiral.spice` holds the same formulas and constants as hand-written subcircuits with the kit's port order. It is a model. It has not been compared with a measurement or a field solution.

| Element | Taken from |
|---|---|
| inductance la-lb | the current-sheet expression for an octagon (Mohan et al., IEEE JSSC 34(10), 1999) with d_in = d |
| series resistance | TopMetal2 of 3.0 um at 0.011 ohm/sq (the kit's `sg13g2_typ.itf`) over the centre line of the turns, with the skin effect at 2.44 GHz on the top and bottom faces |
| C_ox, each side | the itf's dielectrics from the silicon to TopMetal2 (11.63 um, in series) under half the conductor |
| R_sub and C_sub, each side | IHP's openEMS stack-up of SG13G2 (EPI of 3.75 um at 5 S/m on bulk at 2 S/m, er 11.9), counted to half the outer diameter below the EPI |
| coupling k of the halves of inductor3 | Neumann's integral over the centre lines of the two halves |

Each half of inductor3 is L / (2 (1 + k)), so the differential inductance la-lb equals the current-sheet value. ngspice needs k as a constant, so it is an instance parameter of inductor3. Its default (0.820) is the value at the design's tank, and `mamlog.spiral.with_coupling` adds the value for each instance's own geometry to a netlist, which the transient bench does. The schematics in `cells/` carry no k.

The model leaves out the leads, the crossings and their vias, current on the side walls of the track and its crowding towards the inner turns. The resistance is fixed at the instance's `frequency` (2.44 GHz by default), so a simulation at another frequency does not move it.

For the design's tank (w 6 um, s 2.1 um, d 103 um, 6 turns) k is 0.820, and the filament integral over the whole spiral gives 6.950 nH, 4.7 % under the current sheet's 7.290 nH (`test_coupling_of_the_tank_halves`). ngspice gives 7.315 nH and 8.30 ohm between la and lb at 2.44 GHz with lc grounded (`test_tank_spiral_is_about_7_3_nh`), in a pytest run on commit 43349c6.

The PCells carry fixed estimates for their default geometry (w 2 um, s 2.1 um, least d). `test_model_against_the_pcell_estimates` compares the model at DC with them, because the PCells take no frequency:

| Spiral | Figure | Model | PCell | Difference |
|---|---|---|---|---|
| inductor2, 1 turn, d 14.76 um | L | 33.32 pH | 33.303 pH | +0.1 % |
| inductor2, 1 turn, d 14.76 um | R | 0.3055 ohm | 0.5777 ohm | -47.1 %, listed miss |
| inductor3, 2 turns, d 25.84 um | L | 214.0 pH | 221.5 pH | -3.4 % |
| inductor3, 2 turns, d 25.84 um | R | 1.164 ohm | 1.386 ohm | -16.0 % |

The inductance is held to 5 % and the resistance to 25 %. The one-turn resistance is a listed miss. The 0.27 ohm between the two figures is close to the 0.33 ohm of the PCell's two 30 um TopMetal2 leads, which the model leaves out.

### Transient of the core

`tests/test_transient.py` runs the generated `lmv_core` netlist with the board's IF load, `vvar` at 1.2 V, `vlo` at 1.1 V and `vbb` set for about 2.4 mA in Q1 at each corner (0.846 V at tt, 0.911 V at ss_cold, 0.832 V at ss_hot, 0.779 V at ff_hot, each found by a DC sweep of `vbb` reading Q1's collector current). The tank's frequency comes from the rising zero crossings of v(tkp, tkn) and its amplitude is half its peak-to-peak, both over the last 10 ns.

- `test_the_tank_covers_the_band_at_every_corner` runs 30 ns at each corner and each end of `vtune`, in parallel, and fails unless the frequency lies under 2.40 GHz at vtune = 0 and over 2.48 GHz at VDD at every corner. The amplitude settles within 20 ns, and runs of 300 ns outside CI on the same form (with the tank at d 110 um) moved the frequency by under 1 MHz after that.
- `test_core_runs_to_the_end_at_ss_hot` and the two runs at ss_cold run 20 ns with `vtune` at VDD and fail if ngspice stops early.

At ss_cold a 5 ps step stops the run near 1 ns ("Timestep too small" on node `ifa`). With the stand-in spirals that the tests used before the spiral model, it stopped near 1.4 ns. The stop went away when M2 and M3 used the default card, and in a copy of the card outside the project it went away with the card's NQS switch (`swnqs`) at 0 and came back with it at 5 (the kit's value), so the NQS part of the kit's sg13_lv_nmos RF card at -40 C causes it. `tests/cases/probes/lv_rf_cold.spice` reproduces it on the switching pair alone, and `test_lv_rf_card_stops_when_cold` reruns it at -40, -20, 0 and 27 C. With the spiral model and one instance a device the core ran to the end at 5 ps. With the instance form it stops again, so `test_core_runs_to_the_end_at_ss_cold` is a listed miss, and the band test and `test_core_runs_to_the_end_at_ss_cold_with_a_2_ps_step` take a 2 ps step at ss_cold. The vco bench must choose its step by comparing 5 ps with 2 ps.

The runs of 100 ns below were made outside CI on commit 43349c6 with the same decks (5 ps, except ss_cold at VDD at 2 ps), beside the fourth probe of the architecture, whose varactors were 15 instances of 2 fingers a side with a 1 um fixed capacitor, one device a pair and the tank at d 110 um.

| Corner | vtune = 0 | vtune = VDD | Fourth probe, vtune = 0 | Fourth probe, vtune = VDD |
|---|---|---|---|---|
| tt | 2.293 GHz, 1.45 V | 2.567 GHz, 1.56 V | 2.257 GHz, 1.43 V | 2.582 GHz, 1.49 V |
| ss_cold | 2.333 GHz, 1.52 V | 2.594 GHz, 1.63 V (2 ps) | 2.304 GHz, 1.50 V | 2.608 GHz, 1.57 V |
| ss_hot | 2.331 GHz, 1.49 V | 2.594 GHz, 1.61 V | 2.296 GHz, 1.45 V | 2.608 GHz, 1.52 V |
| ff_hot | 2.259 GHz, 1.37 V | 2.537 GHz, 1.48 V | 2.219 GHz, 1.34 V | 2.550 GHz, 1.40 V |

The band is covered at every corner with at least 67 MHz below (ss_cold) and 57 MHz above (ff_hot), with the board's 2 pF from `ifa` and `ifb` to ground on the IF nodes themselves (in the tile it will sit behind the series resistors). The 30 ns runs of the band test in one pytest run of the same commit agree with these to 4 MHz. With only the 10 kohm across the IF nodes both margins are smaller. The band test's 30 ns decks with `Cifa` and `Cifb` removed, run outside CI on commit 0e66329, gave 44 MHz below (ss_cold, 2.356 GHz) and 40 MHz above (ff_hot, 2.520 GHz), where the same decks with the capacitors gave 63 MHz and 57 MHz. Each 100 ns run took 140 s to 160 s of one core at a 5 ps step and 260 s at 2 ps, with other runs sharing the machine, against about 10 s for the third probe's core of one instance a device. Each of the 34 RF instances carries the card's own internal nodes, so the benches' budget in the architecture, which rested on the third probe's run rate, must be measured again on this form.

## Run time

The whole `.ci/run` and `pytest` were timed in one clean-clone run on commit fafcf87 on this machine (8 cores), with an empty HOME, and the DRC and LVS times below are those that the sign-off printed in that run. The kit's DRC and LVS use several cores each, and the sign-off runs them side by side. `pytest` reruns every sweep of `make fits` once, in the whole stale check of the fit table, runs the core's transient at every corner, reruns one reference case of the commutation factor and runs the GP. The stale check and `mamlog check` were timed alone with `/usr/bin/time` on commit 100482e, and the GP's tests in a pytest run of `tests/test_size.py` alone on commit 9bec92a.

| Step | Wall time | CPU |
|---|---|---|
| `make setup` and `make build` | the whole run less the steps below | |
| `mamlog check` of the default design, after the build | 1.8 s and 1.9 s in two runs | 1.7 s |
| `pytest` (674 passed and two listed misses) | 1759 s | |
| the rerun of one reference case of the commutation factor (in `pytest`) | about 18 minutes | 1083 s in the helper's run of commit 976136f |
| `tests/test_size.py`, the GP, its cross-check in the box and its infeasible cases (in `pytest`) | 340 s alone | |
| the band test, eight transients of 30 ns of the core in parallel (in `pytest`) | not timed alone; its runs took 47 s to 81 s of one core each on commit 43349c6 | 7.6 core-minutes |
| the whole stale check of the fit table, 26 sweeps (in `pytest`) | 31 s with 8 workers, with 463 fits on commit 100482e | 2.8 core-minutes |
| `signoff run signoff/lmv.toml` | DRC 14 s, LVS 9 s | |
| `make edges`, 13 sizings, each built, checked and signed off for DRC and LVS | the rest of the run, about 5 minutes | |
| the whole `.ci/run` | 2123 s | 49.3 core-minutes |
| `make fits`, 26 sweeps and 473 fits, outside CI | 64 s with three workers on commit cae7270 | 2.9 core-minutes |
| `make commutation`, 18 conversion runs, outside CI | 4668 s with five workers on commit 976136f | 351 core-minutes |
| `make size`, outside CI | the GP 70 s to 85 s of CPU, each optuna search of 1000 trials about 110 s | |

The conversion rerun alone takes half of `pytest`. The transients of the instance form run about fifteen times slower than those of the third probe's core (see Transient of the core), which moves the benches' budget of the architecture. It must be measured again when the benches are written.

## Status

The sign-off run of this build (`signoff run signoff/lmv.toml`) ends in `SIGNOFF OPEN`:

| Check | lmv_gm | lmv_core |
|---|---|---|
| drc (kit deck, density not run on cells) | no violation | no violation |
| lvs (kit KLayout deck, for the spirals) | 4 devices and 4 ports match | 49 devices and 9 ports match |
| instance check (`mamlog check`) | pass | pass: 2 rfnmos of 8 fingers and 32 rfnmosHV of 3 fingers (14 in the cross pair, 18 in the varactors) |
| pex | open: needs the project's own extraction | open: needs the project's own extraction, which must take the MOS devices from the PCell instances and set `pre_layout=0` |
| rebuilt | the committed schematic equals the built one | the committed schematic equals the built one |

Every specification row is open. No bench and no tile netlist exists yet, and the hand-sized core already misses two binding rows:

- Conversion gain, at ss_hot. The commutation factor's reference runs of this core at its own R_L (248 ohm) and C_IF (7.79 pF) gave 16.2 dB to 17.7 dB at the pins against the 20 dB row, with R_o of 198 ohm to 1.99 kohm and an IF near 1.8 MHz (the runs of commit 976136f under Commutation factor).
- IIP3, at every corner. The two tones pull the LO, and its sidebands fall on the IM3 frequencies (DR20, DR32). The project gives no figure of its own until the conv bench and the tile netlist exist.

`signoff/pending` lists each open item with its reason, and no release is cut while it holds a row.

## Parts still to build

The parts below are not built yet. Each carries a rule from the second review of the plan (doc/design_review.rst, cases R1 to R3), and each case is held open in `signoff/pending` under the row of the part that it guards.

- Own extraction (`lmv:pex`). The extracted netlists of `lmv_gm`, `lmv_core` and `lmv` must carry wire and via resistance on the tank, LO, RF, emitter, IF and supply nets, and a test must show that a longer tank lead lowers `amp_v` (case R1).
- Conversion bench (`lmv:spec:iip3`). The four-tone sine fit must also hold a constant and the 0.4, 2.0, 2.4 and 2.8 MHz terms, it must report the worse IM3 product, and its synthetic test record must hold an offset and second-order products (case R2).
- Tile netlist and GP gain (`lmv:spec:conv_gain`). The GP's gain carries the frozen commutation factor, which holds the RF current that the IF nodes' capacitance takes from the upper pair (case R3, DR24). Its mixer and VCO noise terms still take 2/pi, and the tile netlist must place series rppd resistors between `ifa`/`ifb` and the output pins (case R3).

## Repository

| Path | Contents |
|---|---|
| `mamlog/` | the Python package: `design`, `netlist`, `layout`, `kit`, `spiral`, `fit`, `noise`, `startup`, `conversion`, `commutation`, `gp`, `cli` |
| `designs/` | sized instances |
| `cells/` | generated SPICE schematics |
| `signoff/` | the configuration, the locked limits and the pending list |
| `models/` | models of our own: the spiral subcircuits, the generated fit table `fits.toml` and the generated commutation factor `commutation.toml` |
| `doc/` | the design review table and the generated fit report `fits.md` |
| `tests/` | pytest; `tests/cases/` holds inputs the project writes (design records, layout sizings, netlists, probe decks and the simulation benches), `tests/faults/` the planted patches, `tests/fixtures/` files taken from elsewhere |
