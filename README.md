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

`make test` runs `pytest` and then `signoff run signoff/lmv.toml` on what `make build` has just written. Only `SIGNOFF PASS` on the last line of that run is signed off. `SIGNOFF OPEN` means that every failure is an item of `signoff/pending`, which the run prints with its reason.

## Tools

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off: the kit's DRC and LVS, extraction, the benches against the specification, the rebuilt views |
| Python 3.12 with numpy, scipy, sympy, spicelib, gdstk, klayout, optuna, pytest | the sizing tool and its tests (installed by `make setup` into `.venv`) |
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

The schematics in `cells/` are generated files and are committed. Sign-off holds them equal to a fresh build. GDS files are never committed.

## Cells

| Cell | Contents | Ports |
|---|---|---|
| `lmv_gm` | Q1 (npn13G2) inside a closed substrate ring, C_ex from base to emitter, Ls (inductor2) from emitter to VSS, base bias rppd | `rf com vbb vss` |
| `lmv_core` | `lmv_gm`, switching pair M2/M3 (sg13_lv_nmos), cross-coupled pair M4/M5 (sg13_hv_nmos), centre-tapped tank (inductor3), two sg13_hv_svaricap varactors AC-coupled through cap_cmim and biased through rppd, LO coupling cap_cmim with gate bias rppd, IF load R_L with C_IF | `rf ifa ifb vtune vbb vlo vvar vdd vss` |

Until the bias cell exists, the three bias voltages (`vbb` for the base of Q1, `vlo` for the gates of M2/M3, `vvar` for the varactor gates) are ports of `lmv_core`. The pairs are mirrored about the vertical axis of `lmv_core`, the tank sits above the quad and `lmv_gm` below it, flipped so that Ls points away from the quad.

The floorplan of `lmv_core` places each part from its size, but only within bounds that the first layout can hold (for example a C_IF at least 45 um wide and a switching pair no wider than the cross-coupled pair). A design past one of them is refused with the field's name before any file is written. Besides `designs/lmv.toml`, the second sizing in `tests/cases/layout/varied.toml` was drawn and passed drc and lvs in one run outside CI. CI draws it but does not sign it off.

The sizes are hand-sized from the architecture's figures (I_B about 2.4 mA, Q1 with 8 emitters, C_ex about 1 pF, Ls about 0.65 nH, a 4-turn tank of about 3 nH). No bench has simulated them yet, so the tank's resonance and the gain are not known. The GP will replace these values.

## Status

The sign-off run of this build (`signoff run signoff/lmv.toml`) ends in `SIGNOFF OPEN`:

| Check | lmv_gm | lmv_core |
|---|---|---|
| drc (kit deck, density not run on cells) | no violation | no violation |
| lvs (kit KLayout deck, for the spirals and varactors) | 4 devices and 4 ports match | 21 devices and 9 ports match |
| pex | open: needs the project's own extraction | open: needs the project's own extraction |
| rebuilt | the committed schematic equals the built one | the committed schematic equals the built one |

Every specification row is open, because no bench and no tile netlist exists yet. `signoff/pending` lists each open item with its reason, and no release is cut while it holds a row.

## Parts still to build

The parts below are not built yet. Each carries a rule from the second review of the plan (doc/design_review.rst, cases R1 to R3), and each case is held open in `signoff/pending` under the row of the part that it guards.

- Own extraction (`lmv:pex`). The extracted netlists of `lmv_gm`, `lmv_core` and `lmv` must carry wire and via resistance on the tank, LO, RF, emitter, IF and supply nets, and a test must show that a longer tank lead lowers `amp_v` (case R1).
- Conversion bench (`lmv:spec:iip3`). The four-tone sine fit must also hold a constant and the 0.4, 2.0, 2.4 and 2.8 MHz terms, it must report the worse IM3 product, and its synthetic test record must hold an offset and second-order products (case R2).
- Tile netlist and GP gain (`lmv:spec:conv_gain`). The GP's gain and noise expressions must carry the factor (1 + H)/2 for the RF current that the IF node capacitance takes from the upper pair, and the tile netlist must decide on series rppd resistors between `ifa`/`ifb` and the output pins (case R3).

## Repository

| Path | Contents |
|---|---|
| `mamlog/` | the Python package: `design`, `netlist`, `layout`, `kit`, `cli` |
| `designs/` | sized instances |
| `cells/` | generated SPICE schematics |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | the design review table |
| `tests/` | pytest; `tests/cases/` holds inputs the project writes, `tests/fixtures/` files taken from elsewhere |
