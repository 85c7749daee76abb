# Proving block

The proving block puts every row cell of the library on silicon in two kinds of test structure. Each delay cell named in `block.toml` gets a ring oscillator: an sg13g2_nand2_1 whose inputs are the ring's enable pin and its feedback, then the delay cells in series, with the last cell's X fed back to the NAND. The last X also clocks a divider of sg13g2_dfrbp_1 toggle flops (Q_N back to D, Q clocking the next flop), and the divider's last Q drives an output pin. A shift register of sg13g2_dfrbp_1 flops, with one hold cell (thadl_hold_1) between each pair, is clocked from an input pin.

thadl_dlypair_1 has two lines, so it gets one ring for each line, both through the same instance. Line 1 runs from A1 to X1 and line 2 from A2 to X2, and each ring has its own NAND, enable pin, divider and output pin. The skew of the pair is read from the two frequencies. Run one ring at a time, with the other ring's enable low, because the two lines are a few ps apart and two rings running together pull each other through the shared supply.

thadl_pdly4_1 takes its code from four input pins of the block, one for each select pin (S0 to S3). Change the code only while the ring's enable is low. A select that switches while an edge travels through the cell can cut or stretch that edge's pulse, and the datasheet of thadl_pdly4_1 gives the windows after each edge of A in which it does (Select timing).

`block.toml` sets the chain length of each ring cell (`thadl_tgdly4_1 = 1`), the divider length, the shift register length and the shift register's hold cell. The ring testbench reads the same file. The lines of a cell come from its circuit description: each output must follow one input of its own, and every input must drive one output, so no input of the chain floats. A cell of several lines gets one ring for each line, all through the same chain.

## Ports

| port | direction | function |
|---|---|---|
| reset_n | input | resets every flop, active low |
| shift_clock | input | clock of the shift register |
| shift_in | input | serial data into the first flop |
| shift_out | output | Q of the last flop |
| enable_RING | input | starts the ring when high (for example enable_tgdly4_1, or enable_dlypair_1_x1 for line 1 of thadl_dlypair_1) |
| divided_RING | output | the ring's frequency divided by 2 to the power of the divider length |
| code_pdly4_1_s0 to code_pdly4_1_s3 | input | the code of thadl_pdly4_1 (S0 to S3, least significant first), static while enable_pdly4_1 is high |

A ring is named after its cell without the thadl_ prefix, and the ring of each line of a cell with more than one output also after that line's output (dlypair_1_x1, dlypair_1_x2). The code pins of a cell with select pins are named after the cell and the select pin, and every cell of that chain shares them.

## Instances

The netlist column is what `python3 -m thadl.block` writes from the committed `block.toml`. The final column is the flow's final database of the run named under Last run, without its 420 filler and decap cells.

| cell | netlist | final | placed by |
|---|---|---|---|
| thadl_tgdly4_1 | 1 | 1 | the tgdly4_1 ring |
| thadl_hold_1 | 8 | 8 | the hold_1 ring, and 7 in the shift register |
| thadl_dlypair_1 | 1 | 1 | the dlypair_1_x1 and dlypair_1_x2 rings, one line each |
| thadl_pdly4_1 | 1 | 1 | the pdly4_1 ring |
| sg13g2_nand2_1 | 5 | 5 | one for each ring |
| sg13g2_dfrbp_1 | 48 | 48 | 8 for each divider, 8 in the shift register |
| sg13g2_buf_1 | 0 | 20 | port buffers (13) and the placement's repair of reset_n (7) |
| sg13g2_buf_4 | 0 | 3 | clock tree of shift_clock |

The code pins get no port buffer, because their nets reach thadl_pdly4_1 directly and are dont_touch.

## Running the flow

Build the library first, because the flow reads the LEF and GDS that it writes into `build/`. Then run the block from the project root:

```
make library
make block
```

`make block` empties `build/block/`, writes the netlist, runs OpenROAD-flow-scripts to the end of its finish stage, and counts the thadl cells in the final database. Each of the three steps prints its CPU and wall minutes. The flow uses as many cores as `nproc` reports, at most 4 (set `BLOCK_CORES` to change it). The detailed router's seed is fixed at 1, and two runs of commit a57ad98 wrote the same final database.

The results are in `build/block/results/ihp-sg13g2/thadl_proving_block/base/`. Sign-off reads them through these entries of `signoff/thadl.toml`:

```
[routed]
odb = "build/block/results/ihp-sg13g2/thadl_proving_block/base/6_final.odb"
gds = "build/block/results/ihp-sg13g2/thadl_proving_block/base/6_final.gds"
```

To judge the routed block alone, run `signoff run signoff/thadl.toml --only routed --out build/signoff-block`.

## Flow settings

| file | contents |
|---|---|
| config.mk | design, platform, the site LEF and the library's LEF, GDS and typical Liberty, the double-height site, DONT_USE_CELLS, core utilization and seed |
| constraint.sdc | the shift register's clock and I/O delays, and the ring exception |
| keep_cells.tcl | the PRE_FLOORPLAN_TCL hook that connects the supplies and sets dont_touch |

The netlist is fed to the flow as SYNTH_NETLIST_FILES, so Yosys does not map it again. Every thadl cell is in DONT_USE_CELLS, which keeps it from being chosen as a port buffer, a resizer swap or a hold buffer.

The hook runs at the start of the floorplan stage, before the floorplan's timing repair and the placement's remove_buffers. It connects VDD and VSS with global_connect first, because global_connect skips dont_touch instances and would otherwise leave every thadl supply pin open. It then sets dont_touch on every thadl instance and on each of their signal nets, so that remove_buffers cannot delete a cell whose function is X = A. The hook fails when a thadl supply pin is still unconnected or when the netlist holds no thadl cell.

Only shift_clock is timed (10 ns). The rings and their dividers have no clock. Each ring's timing loop is broken at its NAND's A to Y arc (the feedback input), so STA's check_setup still reports one combinational loop and 8 unclocked flop pins for each ring, and both are expected. A loop through a cell that has no Liberty arcs yet is not reported.

The code pins are static configuration inputs, so the SDC declares every path from them false (`set_false_path -from [get_ports code_*]`). Case analysis is not used, because it would time the block at one code, and every code is a valid setting. `tests/test_block_sdc.py` reads the SDC on the committed netlist through OpenSTA and checks that the false paths start at exactly the code pins and that every ring is broken at its NAND.

## Double-height rows

thadl_dlypair_1 and thadl_pdly4_1 are 7.56 um tall and sit on their own site, thadl_DoubleSite (0.48 x 7.56 um), which `build/views/lef/thadl_sites.lef` declares. That file comes first in ADDITIONAL_LEFS, because each cell's LEF names the site. ADDITIONAL_SITES passes the site to `initialize_floorplan -additional_sites`, which lays one double-height row over each pair of CoreSite rows that starts on a VSS rail. The platform's Metal1 rails follow the CoreSite rows, so a double-height cell finds VSS on its bottom and top rails and VDD on its middle rail in either orientation. The detailed placer puts it in R0 or MX, and both keep VSS outside.

After the flow, `python3 -m thadl.block.final` reads the final database through OpenROAD. It fails unless the count of each thadl cell equals the netlist's, and unless every thadl instance has VDD on the VDD net and VSS on the VSS net.

## Last run

These figures come from `make block` on commit b240aee, pinned to six cores (`taskset -c 2-7`) with 2 cores for the flow (`BLOCK_CORES=2`), followed by `signoff run signoff/thadl.toml --only routed -j 2`. Other jobs shared those six cores, so the CPU and wall minutes are higher than on an idle machine.

| figure | value |
|---|---|
| die | 125.44 x 125.44 um |
| cell area (fillers excluded) | 3460 um2, 44 % of the core |
| instances in the final database | 507 (87 logic cells, 420 fillers and decaps) |
| worst setup slack of shift_clock | 7.46 ns |
| flow | 7.70 CPU minutes, 5.26 wall minutes |
| cell count | 0.02 wall minutes, 1 of 1 thadl_dlypair_1, 8 of 8 thadl_hold_1, 1 of 1 thadl_pdly4_1 and 1 of 1 thadl_tgdly4_1, all supplies connected |
| signoff routed (DRC and LVS of the GDS) | passed, no DRC violation, 2734 devices match, 0.55 wall minutes |

Both double-height cells were placed on double-height rows with VSS outside. thadl_pdly4_1 (43.68 um wide) sits in R0 on the row at 18.90 um, with VSS on the rails at 18.90 and 26.46 um and VDD at 22.68 um, and thadl_dlypair_1 sits in MX on the row at 56.70 um.

Before the ring of thadl_pdly4_1 was added, `make block` on commit 095def0, run in the same way and at the same time, gave a die of 114.26 x 114.26 um, 395 instances (73 logic cells), a worst slack of 7.57 ns and 5.48 CPU and 3.69 wall minutes for the flow. The same figures, except the minutes, came from commit 085b93d on two idle cores (`taskset -c 6,7`), where the flow took 3.01 CPU and 2.00 wall minutes and the routed check found 2122 matching devices in 0.34 wall minutes. In that run thadl_dlypair_1 was placed in R0 on the double-height row at 64.26 um, and moved to the row at 26.46 um it was legalised there in MX by the detailed placer with no placement fault.

Before the rings of thadl_dlypair_1 were added, the `.ci/run` of commit cf58e3c gave a die of 98.6 x 98.6 um, 247 instances (48 logic cells), 1.93 CPU and 1.37 wall minutes for the flow, and 1344 matching devices.
