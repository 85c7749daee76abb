# Cases from the second review of the plan

The second review of the plan raised failing cases against the delay cells and their Verilog models. Each case below was put on a small schematic of THADL cells, in places together with kit cells, and simulated with ngspice and the PSP 103 models of the IHP SG13G2 kit. Case 4 also runs a Verilog testbench in Icarus Verilog. A case holds when the run shows the failure that the review described.

## Cells

The schematic cells are in `cells.spice`. Every device carries the kit's diffusion geometry (source and drain areas of W x 0.34 um), and W/L is in um.

| Cell | Contents |
|---|---|
| `inv` | NMOS 0.15/0.13 and PMOS 0.30/0.13 unless the instance sets other widths |
| `tg` | Minimum TG (NMOS and PMOS 0.15/0.13), gates tied to the rails |
| `unit` | One unit of pdly4, made of an `inv`, a `tg` and an `inv` |
| `chain8` | Eight units in series |
| `select` | TG 2:1 select that passes `a0` while `s` is low and `a1` while `s` is high |
| `stage3` | Stage 3 of pdly4. An 8-unit branch starts at the stage input, `select` picks the input or the branch end, and two inverters drive X. |
| `tgdly4` | thadl_tgdly4_1, input inverter 0.15/0.97, four `tg`, output inverter 0.50/0.50 |
| `tgdly2` | tgdly2_1, the same inverters with two `tg` |

## Running the cases

You must set `PDK_ROOT` to the folder that holds `ihp-sg13g2`, and `iverilog` and `vvp` must be on the path. Then run:

    python3 study/review/run.py

The driver runs eight ngspice decks, three at a time and each on one thread, and then the Verilog case. It reports every deck as it finishes and prints the figures of all four cases at the end. Each deck runs in its own folder under `build/study/review/`, with a copy of the kit's `.spiceinit`, `PDK=ihp-sg13g2` and a `corner.spice` that selects the corner below. The figures in this guide come from the run whose output is kept in `build/study/review/summary.txt`.

| Corner | Process (model section) | VDD (V) | Temperature (C) |
|---|---|---|---|
| typ_1p20V_25C | `mos_tt` | 1.20 | 25 |
| slow_1p08V_125C | `mos_ss` | 1.08 | 125 |
| fast_1p32V_m40C | `mos_ff` | 1.32 | -40 |

## Case 1: select change while A is steady

The review expected that a change of the pdly4 select while A is steady puts a false pulse on X. The deck `case1_select.cir` raises A once and holds it high. Stage 3 sees the edge through two inverters, as stage 2 would deliver it, and S rises while the end of the 8-unit branch is still low. A control stage receives the same A edge, but its S rises at 2.6 ns after the branch has settled. A separate `chain8` times the unit delay for both edges.

| Deck | Corner | Unit delay (ps) | Branch end after stage input (ps) | S after stage input (ps) | False low pulse on X (ps) | X minimum (V) | Control X minimum (V) |
|---|---|---|---|---|---|---|---|
| case1_select.cir | typ_1p20V_25C | 66.2 | 512 | 307 | 208 | -0.055 | 1.198 |
| case1_select.cir | slow_1p08V_125C | 112.9 | 858 | 280 | 595 | -0.058 | 1.078 |

The case holds, because X falls to the rail for 208 ps at typ_1p20V_25C and 595 ps at slow_1p08V_125C when S selects a branch end that has not yet caught up with A.

## Case 2: rings against the first divider flop

The review expected that a ring of a NAND2 and a short delay cell runs faster than the first sg13g2_dfrbp_1 divider can toggle. The deck `case2_rings.cir` closes three rings with sg13g2_nand2_1, one through `tgdly4`, one through `tgdly2` and one through two sg13g2_inv_1. Each ring clocks its own sg13g2_dfrbp_1, wired to toggle. The deck `case2_toggle.cir` finds the toggle limit of the same flop with source clocks from 400 ps down to 90 ps, each shaped by sg13g2_buf_1. A divider passes when every output cycle spans exactly two clock cycles.

| Ring | Deck | fast_1p32V_m40C period (ps) | fast_1p32V_m40C divides by 2 | typ_1p20V_25C period (ps) | typ_1p20V_25C divides by 2 |
|---|---|---|---|---|---|
| NAND2 and tgdly4_1 | case2_rings.cir | 357 | yes | 570 | yes |
| NAND2 and tgdly2_1 | case2_rings.cir | 247 | yes | 384 | yes |
| NAND2 and two inv_1 | case2_rings.cir | 140 | no | 212 | no |

| Deck | Corner | Shortest period divided exactly (ps) | Longest period that fails (ps) |
|---|---|---|---|
| case2_toggle.cir | fast_1p32V_m40C | 180 | 170 |
| case2_toggle.cir | typ_1p20V_25C | 275 | 250 |

The case does not hold, because the fastest cell ring (tgdly2_1 at 247 ps at fast_1p32V_m40C and 384 ps at typ_1p20V_25C) is slower than the toggle limit at both corners, while only the ring of two inverters is fast enough to break the divider.

## Case 4: Verilog pulse filtering

The review expected that the specify path of the Verilog model swallows pulses that the real chain passes. The deck `case4_chain.cir` sends a 1 ns pulse and then five cycles of a 500 MHz clock through a chain of 24 pdly4 units. `delay_model.v` holds five models of a 1.6 ns buffer, which is the chain delay at typ_1p20V_25C. These are a plain specify path, the same path with `PATHPULSE$` set to (0, 0) and to (1.6, 1.6), a gate delay `buf #(1.6, 1.6)`, and a transport model built on an intra-assignment nonblocking delay. `delay_model_tb.v` drives all five with a 1 ns pulse, a 3 ns pulse and 20 cycles of a 500 MHz clock and counts the rising edges of each output. The testbench is compiled with `-gspecify` and run without plusargs and with `+pulse_r/0 +pulse_e/0`.

| Deck | Corner | Delay (ns) | Rise / fall (ns) | 1 ns pulse width at the output (ns) | Lowest level in the pulse's middle 0.4 ns (V) | Rising edges in / out |
|---|---|---|---|---|---|---|
| case4_chain.cir | typ_1p20V_25C | 1.60 | 1.49 / 1.70 | 1.21 | 1.20 | 6 / 6 |
| case4_chain.cir | slow_1p08V_125C | 2.72 | 2.50 / 2.93 | 1.44 | 1.08 | 6 / 6 |

| Model in Icarus Verilog 13.0 | Rises for the 1 ns pulse | Rises for the 3 ns pulse | Rises for the 20-cycle clock | First clock rise (ns) |
|---|---|---|---|---|
| Specify path | 0 | 1 | 19 | 32.6 |
| Specify path, `PATHPULSE$` = (0, 0) | 0 | 1 | 19 | 32.6 |
| Specify path, `PATHPULSE$` = (1.6, 1.6) | 0 | 1 | 19 | 32.6 |
| Gate delay | 0 | 1 | 0 | none |
| Transport model | 1 | 1 | 20 | 31.6 |

With the specify path, Icarus Verilog 13 drops the isolated 1 ns pulse and the first clock pulse, and it passes the other 19 clock pulses 1.6 ns late. Neither `PATHPULSE$` value nor the pulse plusargs changed any count or time in this run, and the results with and without plusargs are identical. The gate delay drops every pulse shorter than 1.6 ns. The transport model passes every pulse, which matches the ngspice chain at both corners.

The case holds, because the specify path swallows the 1 ns pulse that the chain passes at full swing, 1.21 ns wide at typ_1p20V_25C and 1.44 ns wide at slow_1p08V_125C.

## What was not run

- Layout parasitics. Every deck is a schematic.
- Case 1 at fast_1p32V_m40C, and case 2 at slow_1p08V_125C, where the rings and the flop are both slower.
- Case 2 with the jitter of a real ring, or with a divider flop other than sg13g2_dfrbp_1.
- Case 4 in any Verilog simulator other than Icarus Verilog 13.0.
- Monte Carlo or mismatch in any case.
