# elvane

elvane is a library of full-custom slices for the IHP SG13G2 process. Each slice is placed and routed by
our own generator: two CP-SAT models (OR-Tools) place the transistors in a pitch-matched row and route
them on poly and Metal1 under the kit's rule values, with a vertical Metal2 strap between two Via1
landings where poly and Metal1 leave no room, and klayout.db writes the GDS. The kit's own decks,
extraction and models then judge every slice through `signoff`.

## Commands

    make          # build the slices and run the sign-off
    make test     # unit tests, then signoff run signoff/slices.toml; fails when either fails

Other targets: `make cells` (GDS, LEF and reports in build/), `make lef` (copies the rebuilt LEF over the
committed ones), `make views` (Verilog models and Liberty files), `make docs` (doc/cells.md), `make budget` (each slice's
generation time on one core against its budget) and `make pictures` (a PNG of each slice in build/png/).

## Tools

The project needs, on PATH:

- `signoff`, the project's sign-off command. It runs the kit's DRC and LVS, extraction, abutment, the
  LEF and logic checks and the faults. Only a run whose last line is `SIGNOFF PASS` is signed off.
  `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending.
- KLayout, Magic, Netgen and ngspice, which `signoff` drives.
- Python 3.11 with venv. `make` installs OR-Tools 9.15.6755 and KLayout 0.30.12 (the Python module) into
  .venv, pinned so that every machine writes the same GDS and LEF.

The kit is read from `$PDK_ROOT/ihp-sg13g2` (0.3.0) at run time: rule values from
sg13g2_tech_default.json, layers from the kit's KLayout layer table, and the row site, the Metal1 pitch
and the Via1 definitions from the kit's LEF. The rule file has no Metal2 endcap enclosure of Via1
(M2.c1), so it is read from the Via1 layer of the technology LEF.

## Slices

| slice | function | kit neighbour |
|---|---|---|
| elv_inv_1 | Y = !A | sg13g2_inv_1 |
| elv_einvn_1 | Z = !A while TE_B is low, else floating | sg13g2_einvn_2 |
| elv_ebufn_1 | Z = A while TE_B is low, else floating | sg13g2_ebufn_2 |
| elv_mux2_1 | X = S ? A1 : A0 | sg13g2_mux2_1 |
| elv_muxi2_1 | Y = !(S ? A1 : A0) | sg13g2_mux2_1 |

The kit has no sg13g2_einvn_1, so sg13g2_einvn_2 is the reference for the tri-state inverter.
Each LEF gives antenna data as the kit's LEF does: ANTENNAGATEAREA on every input pin, the drawn
GatPoly over Activ on its net, and ANTENNADIFFAREA on every output pin, the drawn Activ beside the
gates that its contacts join to that net.
Sizes, widths and solver results are in doc/cells.md, and the findings of the design review in
doc/design_review.rst.

## Layout

| path | holds |
|---|---|
| cells/ | hand-written schematics and the cell table (function, kit neighbour) |
| elvane/ | the generator |
| lef/, verilog/, lib/ | committed views, generated |
| signoff/ | sign-off configuration, locked limits and the pending list |
| tests/ | unit tests, test inputs (cases/), files taken from elsewhere (fixtures/) and fault patches (faults/) |
