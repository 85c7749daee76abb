# Sizing study for thadl_tgdly4_1 and thadl_hold_1

Both cells are a non-inverting chain of an input inverter, four transmission gates (TGs) and an output inverter, and X follows A. The TG NMOS gates are tied to VDD and the TG PMOS gates to VSS, which leaves every TG on. thadl_tgdly4_1 uses minimum TGs, because the specification asks for them. thadl_hold_1 uses long-channel TGs to gain delay per area for hold fixing.

This study sizes both cells in schematic with ngspice and the PSP 103 models of the IHP SG13G2 kit at 1.2 V. It compares them with the kit delay cells sg13g2_dlygate4sd1_1, sg13g2_dlygate4sd2_1 and sg13g2_dlygate4sd3_1 on the same bench.

## Sizes

The sizes below are the defaults of `thadl_sizing_cells.sp` and match the circuit descriptions of both cells. W/L is in um.

| Device | Instance | thadl_tgdly4_1 | thadl_hold_1 |
|---|---|---|---|
| Input inverter NMOS | XN0 | 0.15 / 0.13 | 0.15 / 0.13 |
| Input inverter PMOS | XP0 | 0.97 / 0.13 | 0.30 / 0.13 |
| TG NMOS, four | XTN1 to XTN4 | 0.15 / 0.13 | 0.15 / 0.70 |
| TG PMOS, four | XTP1 to XTP4 | 0.15 / 0.13 | 0.50 / 0.70 |
| Output inverter NMOS | XN1 | 0.50 / 0.13 | 0.50 / 0.13 |
| Output inverter PMOS | XP1 | 0.50 / 0.13 | 0.97 / 0.13 |

The areas are those of the drawn cells from the layout build of the project.

| Cell | Width x height (um) | Area (um2) |
|---|---|---|
| thadl_tgdly4_1 | 5.28 x 3.78 | 19.96 |
| thadl_hold_1 | 7.68 x 3.78 | 29.03 |
| sg13g2_dlygate4sd1_1 | 3.84 x 3.78 | 14.52 |
| sg13g2_dlygate4sd2_1 | 3.84 x 3.78 | 14.52 |
| sg13g2_dlygate4sd3_1 | 4.32 x 3.78 | 16.33 |

## Running the study

You must set `PDK_ROOT` to the folder that holds `ihp-sg13g2`. The driver stops with a message when it is unset. The commands can be run from any folder:

    python3 study/sizing/sizing.py run
    python3 study/sizing/sizing.py write
    python3 study/sizing/sizing.py length
    python3 study/sizing/sizing.py sweep
    python3 study/sizing/sizing.py refine

`run` simulates the ten decks in `decks/` and prints every point, the worst ratio of each cell and the delay per area against sg13g2_dlygate4sd3_1. `write` renders `decks/` again from the driver, which you must do after a change to the bench. `length` runs thadl_hold_1 with its chosen widths at L = 1.0 um. `sweep` and `refine` run the size grids described under "Earlier grid runs".

Each deck runs in its own folder under `build/study/sizing/`, with a copy of the kit's `.spiceinit` and `PDK=ihp-sg13g2`. The driver runs three ngspice processes at a time, each on one thread. `run` prints its tables as it finishes, and the grid commands write their decks and one CSV file per grid in the same folder.

## Bench

| Setting | Value |
|---|---|
| Corners | tt (`mos_tt`, 1.2 V, 25 C) and ss (`mos_ss`, 1.08 V, 125 C) |
| Input | A ramps 0 to 100 % in 93 ps (55.8 ps from 20 to 80 %) |
| Load | 1, 10 and 50 fF on X, one transient each |
| Delay | A to X at 50 % of VDD. Rise is A and X rising, fall is both falling. |
| Ratio | The larger of rise and fall delay divided by the smaller |
| Output slew | X from 20 to 80 % of VDD |
| Cin(A) | Charge drawn from the A source over one edge, divided by VDD (includes Miller charge) |
| Delay per area | Mean of rise and fall delay divided by the drawn area |

## Results at 10 fF

These figures come from `sizing.py run` with the decks named in the table.

| Cell | Deck | Corner | Rise (ps) | Fall (ps) | Ratio | X slew r/f (ps) | Cin(A) (fF) | ps/um2 |
|---|---|---|---|---|---|---|---|---|
| thadl_tgdly4_1 | thadl_tgdly4_1_tt.sp | tt | 271.1 | 283.3 | 1.045 | 117 / 105 | 2.15 | 13.89 |
| thadl_tgdly4_1 | thadl_tgdly4_1_ss.sp | ss | 448.2 | 504.4 | 1.126 | 186 / 180 | 2.04 | 23.87 |
| thadl_hold_1 | thadl_hold_1_tt.sp | tt | 1372.2 | 1446.2 | 1.054 | 257 / 382 | 0.89 | 48.54 |
| thadl_hold_1 | thadl_hold_1_ss.sp | ss | 2358.3 | 2316.5 | 1.018 | 444 / 586 | 0.84 | 80.52 |
| sg13g2_dlygate4sd1_1 | sg13g2_dlygate4sd1_1_tt.sp | tt | 148.9 | 163.7 | 1.100 | 50 / 39 | 1.72 | 10.77 |
| sg13g2_dlygate4sd1_1 | sg13g2_dlygate4sd1_1_ss.sp | ss | 225.1 | 248.4 | 1.104 | 78 / 63 | 1.63 | 16.31 |
| sg13g2_dlygate4sd2_1 | sg13g2_dlygate4sd2_1_tt.sp | tt | 200.6 | 221.9 | 1.106 | 51 / 45 | 1.72 | 14.55 |
| sg13g2_dlygate4sd2_1 | sg13g2_dlygate4sd2_1_ss.sp | ss | 302.6 | 335.7 | 1.110 | 80 / 72 | 1.63 | 21.99 |
| sg13g2_dlygate4sd3_1 | sg13g2_dlygate4sd3_1_tt.sp | tt | 384.2 | 399.1 | 1.039 | 61 / 60 | 1.72 | 23.99 |
| sg13g2_dlygate4sd3_1 | sg13g2_dlygate4sd3_1_ss.sp | ss | 594.1 | 625.4 | 1.053 | 98 / 96 | 1.63 | 37.34 |

## Ratio of rise to fall delay

The table gives rise and fall delay in ps and their ratio at all six points. The figures come from `sizing.py run` with the decks `thadl_tgdly4_1_tt.sp`, `thadl_tgdly4_1_ss.sp`, `thadl_hold_1_tt.sp` and `thadl_hold_1_ss.sp`.

| Corner | Load (fF) | thadl_tgdly4_1 | Ratio | thadl_hold_1 | Ratio |
|---|---|---|---|---|---|
| tt | 1 | 196.2 / 216.0 | 1.101 | 1233.5 / 1265.5 | 1.026 |
| tt | 10 | 271.1 / 283.3 | 1.045 | 1372.2 / 1446.2 | 1.054 |
| tt | 50 | 522.4 / 447.4 | 1.168 | 1654.0 / 1864.9 | 1.128 |
| ss | 1 | 329.0 / 391.0 | 1.189 | 2116.5 / 2020.9 | 1.047 |
| ss | 10 | 448.2 / 504.4 | 1.126 | 2358.3 / 2316.5 | 1.018 |
| ss | 50 | 844.7 / 780.7 | 1.082 | 2834.8 / 2966.3 | 1.046 |

thadl_tgdly4_1 with minimum TGs exceeds a ratio of 1.15 at two points, 1.168 at tt with 50 fF and 1.189 at ss with 1 fF. Minimum TGs pass a rising edge slowly. The inverters are skewed to make up for it, and the skew suits only part of the load range. The worst ratio of thadl_hold_1 is 1.128 (tt, 50 fF).

The earlier `refine` run (grid `tgpmos`) held the ratio of thadl_tgdly4_1 at 1.09 over all six points by widening the TG PMOS to 0.40 um, with an input inverter of 0.15/0.50 and an output inverter of 0.73/0.97. That fix was not taken, because the specification asks for minimum TGs.

On the same bench, sg13g2_dlygate4sd1_1 also exceeds 1.15 at 1 fF (1.162 at tt, 1.160 at ss).

## Delay per area

The table compares delay per area at 10 fF with sg13g2_dlygate4sd3_1, from `sizing.py run` with the decks for tt and ss.

| Cell | Corner | Mean delay (ps) | ps/um2 | sg13g2_dlygate4sd3_1 (ps/um2) | Factor |
|---|---|---|---|---|---|
| thadl_tgdly4_1 | tt | 277.2 | 13.89 | 23.99 | 0.58 |
| thadl_tgdly4_1 | ss | 476.3 | 23.87 | 37.34 | 0.64 |
| thadl_hold_1 | tt | 1409.2 | 48.54 | 23.99 | 2.02 |
| thadl_hold_1 | ss | 2337.4 | 80.52 | 37.34 | 2.16 |

thadl_tgdly4_1 is larger than sg13g2_dlygate4sd3_1 and faster, and it gives about 0.6 times its delay per area. thadl_hold_1 gives about twice the delay per area of sg13g2_dlygate4sd3_1 and takes 3.6 times its delay at tt.

## TG length of thadl_hold_1

Delay per area grows with the TG length, and so does the output slew, because the output inverter is driven directly by the slow TG chain. L = 0.7 um was taken over 1.0 um because at 1.0 um X falls in 550 ps at tt with 10 fF and in 1.39 ns at ss with 50 fF. The figures at 1.0 um come from `sizing.py length` and those at 0.7 um from `sizing.py run` (decks `thadl_hold_1_tt.sp` and `thadl_hold_1_ss.sp`).

| TG length (um) | Mean delay, tt/10 fF (ps) | X fall, tt/10 fF (ps) | X fall, ss/50 fF (ps) | Worst ratio |
|---|---|---|---|---|
| 0.7 | 1409 | 382 | 1001 | 1.128 |
| 1.0 | 2263 | 550 | 1388 | 1.138 |

No layout was drawn at 1.0 um, and the table gives no area for it. The kit cells keep their X slew below 100 ps at 10 fF.

## Earlier grid runs

`sweep` runs a grid of 792 points at tt and 10 fF. `refine` runs two grids at tt and ss with all three loads: 60 points near the best of `sweep` (grid `refine`) and 42 points of thadl_tgdly4_1 with a wider TG PMOS (grid `tgpmos`). Both were run with earlier defaults and an area estimate that the driver no longer uses. They were not run again for this guide, and only the `tgpmos` ratio quoted above is taken from them. The grid CSV files now carry an area scaled from the drawn cells by the TG length (`area_est`).

## What was not run

- Layout parasitics. Every figure is from the schematic with the model's own junction estimates.
- The ff corner, and any supply or temperature other than the two corners above.
- Monte Carlo or mismatch.
- Leakage, dynamic power and crowbar current during the slow input edge of the output inverter.
- Input slews other than 55.8 ps (20 to 80 %).
- A hold check with a real flip-flop.
