# THADL

THADL (transmission-gate hold and delay lines) is a library of delay, hold-fix and programmable delay cells for IHP SG13G2 at 1.2 V. Every cell is non-inverting (X = A) and is generated from Python source: a circuit description gives the schematic, a CP-SAT placer gives the layout, and z3 re-checks the drawn shapes against the layout rules before the GDS is written. The kit's DRC deck, Magic and netgen judge the result through the `signoff` command.

Two single-height cells are drawn so far. They sit on the kit's CoreSite and abut sg13g2_stdcell cells. Both end in a drive-1 inverter, with the output devices of sg13g2_buf_1 (PMOS 1.12 um, NMOS 0.74 um), so their output transitions and load range match the kit's drive-1 cells. The sizes below are the ones that `make library` prints. For comparison, sg13g2_dlygate4sd3_1 is 4.32 x 3.78 um (16.33 um2).

| cell | structure | size |
|---|---|---|
| thadl_tgdly4_1 | input inverter, four TGs of 0.13 um length, drive-1 output inverter | 5.28 x 3.78 um (19.96 um2) |
| thadl_hold_1 | two input inverters, four TGs of 0.9 um length, a middle inverter, drive-1 output inverter | 10.56 x 3.78 um (39.92 um2) |

The TG gates are tied to the rails through poly bars (NMOS gates to VDD, PMOS gates to VSS), so each TG is a fixed resistor. Both bars enter from the left end of the cell, where their two rail ties stand side by side. The inverters right of the last TG are therefore clear of the bars and can be as tall as the kit's drive-1 devices. The device sizes and the TG length of thadl_hold_1 come from the sizing study (`study/sizing`). The other cells of the first release are listed in `signoff/pending` until they are drawn.

## Setting up

You need:

- the ihp-sg13g2 kit, with `PDK_ROOT` pointing at the folder that holds it
- Python 3.11 with pip, and the KLayout Python module
- GNU make, KLayout, Magic, Netgen and ngspice
- `signoff`, the project's sign-off command. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`.

Two commands set up a fresh checkout:

```
make library    # installs the Python packages, then builds every cell and view into build/
make check      # runs the unit tests and the whole sign-off on what was just built
```

`.ci/run` installs the same packages, checks that the tools exist, calls `make check` and prints `signoff/pending`. Every stage prints its CPU and wall minutes.

## Building a cell

`python3 -m thadl.build [CELL ...]` takes each cell through these steps:

1. The circuit description (`thadl/circuits/CELL.toml`) lists the devices with their nets, W and L, grouped into columns of one PMOS over one NMOS.
2. The CDL schematic is written from the description, never from the layout.
3. CP-SAT orders and flips the columns, chooses where neighbours share a diffusion, and assigns the channel tracks. The solve uses one worker, seed 1 and the deterministic-time limit in `thadl/layout/solve_limits.toml`. It must end OPTIMAL.
4. The shapes are drawn in nm and z3 is asked for a violation of the rule table (`thadl/tech/rules.toml`). It must answer unsat within its resource limit.
5. The GDS goes to `build/gds/` and the CDL and LEF to `build/views/`.

The build prints each cell's column count, width, area and solve effort. After a change that moves a view, run `make views` and commit `cells/cdl` and `cells/lef`. The sign-off compares the committed views with the ones it has just built.

The row template (`thadl/tech/template.toml`) is read from the kit's cells by `make template`. Do not edit it.

The rule table is a copy, so the unit tests compare each of its values and the grid with the kit's KLayout DRC rule values, within 0.001 nm (0.001 nm2 for an area). A rule the kit no longer gives fails, as does a kit file that is missing or cannot be read. When a kit update changes a value, `make test` names the rule, and you edit the table by hand and keep its Layout Rules citation.

## Repository

| folder | contents |
|---|---|
| thadl/ | the Python package: tech (layers, rule table, template), circuits, layout, views |
| cells/ | committed views: cdl/, lef/ |
| signoff/ | thadl.toml, the locked thadl.limits.toml, pending |
| tests/ | unit tests |
| study/ | the schematic sizing study and the second review's cases, each with a README |
| doc/ | design review |
