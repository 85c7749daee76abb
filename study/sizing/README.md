# Sizing study for thadl_tgdly4_1 and thadl_hold_1

Both cells are non-inverting chains of four transmission gates (TGs) between inverters. The TG NMOS gates are tied to VDD and the TG PMOS gates to VSS, so every TG is a fixed resistor. Each cell ends in a drive-1 inverter with the output devices of sg13g2_buf_1. thadl_tgdly4_1 uses TGs of minimum length with a wider PMOS to balance the edges. thadl_hold_1 lengthens the TG channel to gain delay per area, and a middle inverter takes the slow end of the chain so that the output inverter sees a sharp edge.

The study sizes both cells against the delay_cells rows of the specification at the sign-off corners, first in schematic and then on extracted netlists of the drawn variants.

## Sizes

The table gives the sizes of the circuit descriptions (W / L in um). The study parameters name the sizes that the grids vary.

| Cell | Stage | Devices | NMOS | PMOS | Study parameter |
|---|---|---|---|---|---|
| thadl_tgdly4_1 | input inverter | MN0, MP0 | 0.15 / 0.13 | 0.8 / 0.13 | wp0 (PMOS W) |
| thadl_tgdly4_1 | four TGs | MN1 to MN4, MP1 to MP4 | 0.15 / 0.13 | 0.4 / 0.13 | wpt (PMOS W) |
| thadl_tgdly4_1 | output inverter | MN5, MP5 | 0.74 / 0.13 | 1.12 / 0.13 | |
| thadl_hold_1 | input inverter | MN0, MP0 | 0.15 / 0.13 | 0.15 / 0.13 | |
| thadl_hold_1 | driver inverter | MN1, MP1 | 0.15 / 0.13 | 0.3 / 0.13 | |
| thadl_hold_1 | four TGs | MN2 to MN5, MP2 to MP5 | 0.15 / 0.9 | 0.5 / 0.9 | lt (L of both) |
| thadl_hold_1 | middle inverter | MN6, MP6 | 0.4 / 0.13 | 0.75 / 0.13 | middle (NMOS/PMOS W) |
| thadl_hold_1 | output inverter | MN7, MP7 | 0.74 / 0.13 | 1.12 / 0.13 | |

The drawn cells are 5.28 x 3.78 um (19.96 um2) and 10.56 x 3.78 um (39.92 um2), against 4.32 x 3.78 um (16.33 um2) for sg13g2_dlygate4sd3_1.

## Running the study

You need `PDK_ROOT` pointing at the folder that holds `ihp-sg13g2`, ngspice, and `signoff` on the path. Run the two commands from any folder:

    python3 study/sizing/sizing.py schematic
    python3 study/sizing/sizing.py extracted

`schematic` simulates two grids on netlists written from the circuit descriptions, together with the kit's schematic netlists of sg13g2_dlygate4sd1_1, sd2_1 and sd3_1. `extracted` draws thadl_tgdly4_1 as described and thadl_hold_1 at seven TG lengths, extracts each with `signoff extract`, extracts the three kit cells the same way, and simulates the extracted netlists.

| Command | Variants | ngspice decks | Wall time (2 cores, 2 decks at a time) |
|---|---|---|---|
| schematic | tgdly4_1 over wp0 in {0.3, 0.5, 0.8} and wpt in {0.15, 0.3, 0.4, 0.6}, and hold_1 over lt in {0.7, 0.8, 0.9, 1.0} and middle in {0.3/0.6, 0.4/0.75, 0.6/1.0} | 54 | 4.5 min |
| extracted | tgdly4_1 as drawn, and hold_1 at lt in {0.7, 0.75, 0.8, 0.85, 0.9, 0.95, 1.0} with the drawn middle inverter | 22 | 4.1 min |

The tables on this page come from one run of each command with the windows given under Bench. Before the bench gave each cell its own windows, A fell at 16 ns and the runs ended at 28 ns. Against those runs four entries of the schematic grids moved in their last digit, and no entry of the extracted tables moved.

Every variant is a copy of the cell's circuit description (`thadl.circuits.load`) with its sizes overridden and the variant's name as the cell name. Its netlist is the CDL view (`thadl.views.cdl`), with each device called as the kit's subcircuit, so the study and the cells cannot disagree. Each area is the width that the project's placer and drawing give the variant, times the row height of 3.78 um. The kit cells' areas come from the kit's LEF. For `extracted`, each variant's GDS, CDL, extracted netlist and a small sign-off configuration for `signoff extract` are written to `build/study/sizing/VARIANT/`, and the drawing is re-checked by z3 against the rule table before the GDS is written. The committed views and the sign-off configuration are neither read nor changed.

The corners and the limits of the rows are read from the specification (`signoff/thadl.limits.toml`), and the figures are computed by `thadl.bench.delay_cells`, the functions of the sign-off's own delay_cells bench. Each deck runs in a folder of its own under `build/study/sizing/COMMAND/runs/` on one thread, with the kit's `.spiceinit`. The driver prints each deck as it finishes, then writes `build/study/sizing/COMMAND.csv` with every delay and transition and prints a table of them with the five figures. A deck that fails in ngspice, a measure that finds nothing or an X that has not settled stops the command with an error.

## Bench

The bench is that of the delay_cells rows of the specification. Its ramp, step and loads are those of the sign-off's deck (`benches/delay_cells.sp`) and of the `cell.spice` that `thadl/bench/delay_cells.py` writes for each run. The bench gives each cell its own time after each edge, and the study gives every variant the longest of them (16.5 and 12.5 ns, those of thadl_hold_1). A unit test holds the two equal.

| Setting | Value |
|---|---|
| Corners | typ_1p20V_25C (process tt, 1.2 V, 25 C) and slow_1p08V_125C (process ss, 1.08 V, 125 C) |
| Input | one straight ramp on A, 96.6 ps from 20 to 80 % (161 ps from 0 to 100 %), rising at 0.1 ns and falling at 16.761 ns, 16.5 ns after the rising ramp |
| Loads on X | a copy of the same cell with its X open, 23.4 fF, and 300 fF, each on its own instance driven by A |
| Delay | A to X at 50 % of the supply. Rise is A and X rising, fall is both falling. |
| Transition | X from 20 to 80 % of the supply |
| Settling | X within 1 % of the supply when A falls and at 29.422 ns, 12.5 ns after the falling ramp |
| Step | 2 ps |
| Reference | sg13g2_dlygate4sd3_1 at the same corner, on the same kind of netlist |

| Figure | Definition | Row and limit |
|---|---|---|
| area ratio | shorter of the rise and fall delays with the copy load, per um2, over the same figure of sg13g2_dlygate4sd3_1 | hold_area_ratio, at least 1.5 |
| slew ratio | slower X transition over the slower one of sg13g2_dlygate4sd3_1, worst of 23.4 fF and 300 fF | hold_slew_ratio and tgdly4_slew_ratio, at most 1.5 |
| rise/fall | larger over smaller of the rise and fall delays at 23.4 fF | hold_rise_fall and tgdly4_rise_fall, at most 1.15 |

Every row must hold at both corners. The area ratio of thadl_tgdly4_1 is printed for information and judged by no row.

## Results of the drawn cells

These figures come from `sizing.py extracted` (variants thadl_tgdly4_1_drawn and thadl_hold_1_lt_0p90). Delays and transitions are in ps, given as rise / fall.

| Cell | Corner | Delay, copy load | Delay, 23.4 fF | Transition, 23.4 fF | Transition, 300 fF | Area ratio | Slew ratio | Rise/fall |
|---|---|---|---|---|---|---|---|---|
| thadl_tgdly4_1 | typ_1p20V_25C | 241 / 237 | 337 / 332 | 136 / 129 | 1223 / 924 | 0.507 | 1.213 | 1.015 |
| thadl_tgdly4_1 | slow_1p08V_125C | 400 / 380 | 554 / 534 | 218 / 207 | 1894 / 1530 | 0.530 | 1.223 | 1.039 |
| thadl_hold_1 | typ_1p20V_25C | 1752 / 1816 | 1885 / 1910 | 162 / 110 | 1212 / 901 | 1.876 | 1.443 | 1.013 |
| thadl_hold_1 | slow_1p08V_125C | 2824 / 3117 | 3034 / 3278 | 248 / 187 | 1874 / 1495 | 1.969 | 1.395 | 1.080 |

Every row holds at both corners. The same figures, to the third decimal, are printed by the sign-off's delay_cells bench on the cells of the build (`signoff sim signoff/thadl.toml delay_cells`). The worst transition of thadl_hold_1 is at 23.4 fF, where its rising X is 1.44 times that of sg13g2_dlygate4sd3_1 at typ_1p20V_25C. At 300 fF the X transitions of both thadl cells are within about 1 % of the reference's, because all three end in the same output devices.

## Comparison with the kit's delay cells

The table compares the cells at 23.4 fF, from `sizing.py extracted`. Delays and transitions are in ps, given as rise / fall, and the area ratio is the one at typ_1p20V_25C.

| Cell | Area (um2) | Delay, typ_1p20V_25C | Transition, typ_1p20V_25C | Delay, slow_1p08V_125C | Transition, slow_1p08V_125C | Area ratio, typ_1p20V_25C |
|---|---|---|---|---|---|---|
| sg13g2_dlygate4sd1_1 | 14.52 | 211 / 222 | 104 / 79 | 320 / 339 | 162 / 130 | 0.43 |
| sg13g2_dlygate4sd2_1 | 14.52 | 265 / 283 | 105 / 84 | 400 / 431 | 163 / 137 | 0.59 |
| sg13g2_dlygate4sd3_1 | 16.33 | 457 / 472 | 113 / 99 | 708 / 741 | 178 / 161 | 1.00 |
| thadl_tgdly4_1 | 19.96 | 337 / 332 | 136 / 129 | 554 / 534 | 218 / 207 | 0.51 |
| thadl_hold_1 | 39.92 | 1885 / 1910 | 162 / 110 | 3034 / 3278 | 248 / 187 | 1.88 |

thadl_tgdly4_1 is a fine step between sg13g2_dlygate4sd2_1 and sd3_1 and gives about half the delay per area of sd3_1. thadl_hold_1 gives 4.1 times the delay of sg13g2_dlygate4sd3_1 at typ_1p20V_25C in 2.4 times its area.

## Schematic grid of thadl_tgdly4_1

These figures come from `sizing.py schematic`. Every variant is 5.28 um wide, because the width is set by the output column. The delay is at 23.4 fF and typ_1p20V_25C.

| wp0 | wpt | Delay rise / fall, typ_1p20V_25C (ps) | Rise/fall, typ_1p20V_25C | Rise/fall, slow_1p08V_125C | Slew ratio, typ_1p20V_25C | Slew ratio, slow_1p08V_125C | Rows missed |
|---|---|---|---|---|---|---|---|
| 0.3 | 0.15 | 330 / 471 | 1.428 | 1.504 | 1.585 | 1.716 | tgdly4_rise_fall, tgdly4_slew_ratio |
| 0.3 | 0.3 | 359 / 474 | 1.320 | 1.297 | 1.483 | 1.506 | tgdly4_rise_fall, tgdly4_slew_ratio |
| 0.3 | 0.4 | 374 / 454 | 1.213 | 1.177 | 1.375 | 1.392 | tgdly4_rise_fall |
| 0.3 | 0.6 | 404 / 442 | 1.094 | 1.050 | 1.327 | 1.341 | none |
| 0.5 | 0.15 | 334 / 439 | 1.314 | 1.395 | 1.524 | 1.653 | tgdly4_rise_fall, tgdly4_slew_ratio |
| 0.5 | 0.3 | 363 / 435 | 1.197 | 1.177 | 1.412 | 1.433 | tgdly4_rise_fall |
| 0.5 | 0.4 | 378 / 410 | 1.084 | 1.049 | 1.297 | 1.311 | none |
| 0.5 | 0.6 | 407 / 388 | 1.049 | 1.102 | 1.328 | 1.341 | none |
| 0.8 | 0.15 | 339 / 417 | 1.231 | 1.320 | 1.486 | 1.615 | tgdly4_rise_fall, tgdly4_slew_ratio |
| 0.8 | 0.3 | 368 / 409 | 1.111 | 1.098 | 1.367 | 1.389 | none |
| 0.8 | 0.4 | 383 / 381 | 1.004 | 1.034 | 1.293 | 1.304 | none |
| 0.8 | 0.6 | 412 / 354 | 1.164 | 1.220 | 1.328 | 1.341 | tgdly4_rise_fall |

The input inverter turns the falling X into a rising edge in the chain, which the TG PMOS passes. A minimum TG PMOS (wpt = 0.15) therefore leaves the falling X late and misses the rise/fall row at every wp0, and the slew row at both corners for two of the three. wp0 = 0.8 with wpt = 0.4 gives the closest edges at both corners (1.004 and 1.034) and the smallest slew ratio, so these sizes were drawn. A wider TG PMOS (0.6) overshoots, and the falling edge becomes the faster one.

## Schematic grid of thadl_hold_1

These figures come from `sizing.py schematic`. The delay is the shorter edge with the copy load at typ_1p20V_25C, and the rise/fall column gives the worse corner.

| lt (um) | middle (um) | Area (um2) | Delay, typ_1p20V_25C (ps) | Area ratio, typ_1p20V_25C | Area ratio, slow_1p08V_125C | Slew ratio, typ_1p20V_25C | Slew ratio, slow_1p08V_125C | Rise/fall | Rows missed |
|---|---|---|---|---|---|---|---|---|---|
| 0.7 | 0.3/0.6 | 36.29 | 1333 | 1.637 | 1.753 | 1.329 | 1.285 | 1.029 | none |
| 0.7 | 0.4/0.75 | 36.29 | 1352 | 1.660 | 1.770 | 1.318 | 1.273 | 1.034 | none |
| 0.7 | 0.6/1 | 36.29 | 1397 | 1.716 | 1.814 | 1.331 | 1.285 | 1.050 | none |
| 0.8 | 0.3/0.6 | 38.10 | 1573 | 1.840 | 1.963 | 1.434 | 1.388 | 1.048 | none |
| 0.8 | 0.4/0.75 | 38.10 | 1597 | 1.868 | 1.981 | 1.422 | 1.375 | 1.055 | none |
| 0.8 | 0.6/1 | 38.10 | 1639 | 1.918 | 2.027 | 1.439 | 1.391 | 1.070 | none |
| 0.9 | 0.3/0.6 | 39.92 | 1829 | 2.042 | 2.178 | 1.546 | 1.498 | 1.067 | hold_slew_ratio |
| 0.9 | 0.4/0.75 | 39.92 | 1855 | 2.071 | 2.196 | 1.533 | 1.485 | 1.073 | hold_slew_ratio |
| 0.9 | 0.6/1 | 39.92 | 1902 | 2.124 | 2.243 | 1.552 | 1.504 | 1.089 | hold_slew_ratio |
| 1 | 0.3/0.6 | 41.73 | 2104 | 2.247 | 2.395 | 1.662 | 1.615 | 1.085 | hold_slew_ratio |
| 1 | 0.4/0.75 | 41.73 | 2133 | 2.278 | 2.414 | 1.649 | 1.600 | 1.090 | hold_slew_ratio |
| 1 | 0.6/1 | 41.73 | 2184 | 2.332 | 2.462 | 1.670 | 1.623 | 1.106 | hold_slew_ratio |

The middle inverter moves the area ratio by 3 to 5 % over the grid and the slew ratio by less than 0.03, and it does not change the width. The drawn 0.4/0.75 um was kept. The TG length sets both the delay and the transition of X, because the middle inverter's output edge follows the slope of the chain's end. In schematic, L = 0.9 um misses hold_slew_ratio at typ_1p20V_25C (1.533). The schematic chain is slower than the extracted one (1855 against 1752 ps at typ_1p20V_25C with the drawn middle inverter). The schematic netlist takes the model's default diffusion areas, which for the 0.5 um TG PMOS are 0.17 um2 a side against about 0.11 um2 for each inner diffusion as drawn, and this is the likely cause. The length is therefore chosen on the extracted netlists below.

## TG length of thadl_hold_1 on extracted netlists

These figures come from `sizing.py extracted`, with the drawn middle inverter (0.4/0.75 um). The delay is the shorter edge with the copy load at typ_1p20V_25C.

| lt (um) | Width (um) | Area (um2) | Delay, typ_1p20V_25C (ps) | Area ratio, typ_1p20V_25C | Area ratio, slow_1p08V_125C | Slew ratio, typ_1p20V_25C | Slew ratio, slow_1p08V_125C | Rise/fall, typ_1p20V_25C | Rise/fall, slow_1p08V_125C | Rows missed |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.7 | 9.60 | 36.29 | 1273 | 1.499 | 1.575 | 1.244 | 1.202 | 1.022 | 1.041 | hold_area_ratio |
| 0.75 | 10.08 | 38.10 | 1385 | 1.554 | 1.632 | 1.291 | 1.247 | 1.012 | 1.051 | none |
| 0.8 | 10.08 | 38.10 | 1503 | 1.686 | 1.770 | 1.340 | 1.294 | 1.003 | 1.062 | none |
| 0.85 | 10.08 | 38.10 | 1625 | 1.823 | 1.914 | 1.391 | 1.344 | 1.005 | 1.071 | none |
| 0.9 | 10.56 | 39.92 | 1752 | 1.876 | 1.969 | 1.443 | 1.395 | 1.013 | 1.080 | none |
| 0.95 | 10.56 | 39.92 | 1885 | 2.018 | 2.117 | 1.496 | 1.448 | 1.021 | 1.089 | none |
| 1 | 11.04 | 41.73 | 2022 | 2.071 | 2.171 | 1.551 | 1.503 | 1.028 | 1.097 | hold_slew_ratio |

The length is the one that gives the most shorter-edge delay per area at typ_1p20V_25C while every row holds at both corners. Every row holds from 0.75 to 0.95 um. At 0.7 um the area ratio at typ_1p20V_25C is 1.499, under its limit of 1.5, and at 1.0 um the slew ratio is over its limit at both corners. 0.95 um gives the most, but its slew ratio at typ_1p20V_25C is within 0.004 of the limit, so it would be lost to a small change in the wiring or the models. The TGs are drawn at 0.9 um, which keeps 1.876 times the delay per area of sg13g2_dlygate4sd3_1 and a margin of 0.057 on the slew row. The width grows in sites of 0.48 um, so 0.75 to 0.85 um share one width and 0.9 and 0.95 um share the next.

## What was not run

- The fast corner and any supply or temperature other than the two corners above.
- Mismatch and Monte Carlo.
- Input ramps other than 96.6 ps (20 to 80 %), and loads other than the three of the bench.
- Leakage, dynamic power and the crowbar current of the middle inverter.
- Extraction of the schematic grids. Only the drawn thadl_tgdly4_1 and the hold_1 lengths with the drawn middle inverter were extracted.
- Wiring resistance. `signoff extract` was run with its default parasitics, capacitance only.
- The kit's DRC deck on the study's variants. They were re-checked by z3 against the rule table only.
- Sizes of the input and driver inverters of thadl_hold_1.
- Hold repair in OpenROAD with a flip-flop and the thadl cells.
