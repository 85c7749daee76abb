Design review
=============

The plan of the library was reviewed before design work began. Each row below is a failing case that the review showed on a concrete example, the fix that the plan took, and the test or run that covers it. Where that test is not built yet, the row names its entry in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - Row
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The nrdly_1 restorer at the least width and length holds the node at 0.85 V (tt) and 0.75 V (ss) against two minimum pass NMOS, above the restoring inverter's threshold of 0.58 V, so the node can never be written low. A wider restorer is worse.
     - high
     - The restorer is 0.15 um wide and its strength is set by its length (near 1 um). The drawn W/L is at most half of the largest W/L that still writes, at tt and ss.
     - restorer_sweep and logic on thadl_nrdly_1 (pending: ``thadl:spec:restorer_sweep``, ``plan:cell:thadl_nrdly_1``)
   * - R2
     - nrdly_1 with an input inverter, the restoring inverter and an output inverter inverts three times, so X = !A and a ring of a NAND2 and the cell latches.
     - high
     - The restoring inverter drives X. Every cell has an even count of inversions.
     - logic on every cell (pending: ``thadl:logic``); ring_jitter prints a period for every ring
   * - R3
     - pdly4 with an inverting stage after each select sends opposite edges through alternate stages. The step from code 7 to 8 was 2.05 LSB (A falling) and 0.57 LSB (A rising) at tt in a 124-transistor schematic.
     - high
     - Two inverters follow each select, so every stage and every unit carries the same edge.
     - pdly_codes at both corners and both edges on the extracted thadl_pdly4_1, whose steps lie within 0.887 and 1.315 LSB, the largest from 7 to 8 (``signoff sim signoff/thadl.toml pdly_codes`` on commit 9fe0f1a)
   * - R4
     - A stated LSB of 30 ps cannot be met. Two minimum inverters alone take 56 ps at tt, and the slow corner is 1.7 times slower, so a fixed window of 15 to 45 ps fails at ss.
     - high
     - The typical LSB is taken from the study's measured unit and stated once, at tt within 20%. Each corner's steps are judged against its own LSB, (t15 - t0) / 15.
     - pdly_codes at both corners, and ``tests/test_pdly_codes.py``, in which steps of 0.49, 0.51 and 1.51 LSB on either edge reach the rows as such. The typical LSB is 74.3 ps rising and 82.9 ps falling, 42.9 % over the stated 58 ps (pending: ``thadl:spec:pdly_lsb``, ``plan:study``)
   * - R5
     - The block flow's remove_buffers deletes the shift register's hold cells, because their function is X = A, and the resizer may swap a thadl cell for a buffer.
     - high
     - dont_touch on every thadl instance and its nets, every thadl cell in DONT_USE_CELLS, and a count of each cell in the final database against the netlist generator.
     - signoff routed on the block that ``make block`` places and routes, the count of each thadl cell and its connected supplies in the final database (``python3 -m thadl.block.final``), and ``tests/test_block_keep.py``, in which OpenROAD's remove_buffers keeps the thadl cells only with the hook
   * - R6
     - nrdly_level had no meaningful DC limit. Without the restorer the node creeps up about 75 mV a decade of time, and with the restorer's gate cut the DC level at ss is within 3 mV of VDD, so that fault would pass.
     - medium
     - Both levels are read 2 ns after the edge, the unrestored chain is built in the deck, Vtn comes from the model in the same deck, DC levels are printed without limits, and the node is labelled in the top cell.
     - nrdly_level at tt and ss, and the fault restorer_gate_cut (pending: ``thadl:spec:nrdly_level_restored``, ``thadl:spec:nrdly_level_unrestored``, ``plan:fault:restorer_gate_cut``)
   * - R7
     - CI did not fit its time: the full pdly4 grid at every code was 3,136 runs, the pdly4 ring took up to 37 minutes, and 30 mismatch samples cost 40 CPU-minutes a cell.
     - high
     - Full grid at codes 0 and 15 only, three points for the other codes, rings with one divider flop for 50 periods, 10 mismatch samples, and budgets kept in CPU-minutes.
     - every stage prints its CPU and wall minutes, and the unit tests their slowest 15. The section CI time below gives the measured stages with two cells and the projection for the nine cells, the section thadl_pdly4_1's characterisation the runs and CPU-minutes of pdly4_1 at both corners, and the sections Four cells and The central benches the stages with the four central cells on eight and on two cores. CI with every cell, bench and fault is not timed yet (pending: ``plan:budget:two_cores``)
   * - R8
     - pdly4 was sized at 35 to 45 columns, but it needs about 70, so the top-level solve and the block floorplan would be 1.5 to 1.8 times too small.
     - medium
     - Restated as about 140 transistors in about 70 columns. The build prints columns, width and solve effort for every cell.
     - the build's printed figures: thadl_pdly4_1 has 146 transistors in 73 columns and is 43.68 um wide (section thadl_pdly4_1 below)
   * - R9
     - A fault planted in the layout alone gives an extracted netlist that does not match the schematic, so a bench on that netlist cannot run, and a crash is no catch.
     - medium
     - Each such fault has two entries: the layout-only patch must fail lvs, and the same change in the circuit description must fail the bench.
     - the fault entries in ``signoff/thadl.toml``: pdly_select_swap_layout fails lvs on thadl_pdly4_1, pdly_select_swap fails pdly_min_step at -1.10 LSB (typ_1p20V_25C) and -1.10 LSB (slow_1p08V_125C), and equal_length_dropped fails thadl_pdly4_1's build (pending: ``plan:fault:restorer_gate_cut_layout``, ``plan:fault:restorer_gate_cut``)

Second review
-------------

A second reading of the plan raised five cases. Each was put on the shortest simulation that could show it, in schematic form at one or two corners, by the decks in ``study/review`` (figures and decks in its README). Cases 1, 4 and 5 held, case 2 did not, and case 3 is for a part that is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - Row
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - A select change of pdly4 while A is steady puts a false low pulse on X. One stage with an 8-unit branch, S rising while the branch end is still low, gave a full-swing pulse of 208 ps (tt) and 595 ps (ss). Liberty has no arc or check on S, so timing analysis cannot see it.
     - high
     - S may change only after A has been steady for the code 15 delay, and must then stay until the select has settled. This goes into Liberty and Verilog as S-to-A checks, and the proving block changes ring codes only with the enable low.
     - ``python3 -m thadl.char.select`` at both corners on the extracted netlist, which finds windows for S2 and S3 rising only. They stand as non-sequential setup and hold on those pins in both Liberty files, and as ``$setuphold`` with a check of the model's own in the Verilog model (``tests/test_select_windows.py`` and the window tests of ``tests/test_verilog_pulses.py``, where a change 1 ps inside each limit is flagged and 1 ps outside is not). The proving block changes its ring's code only with the enable low, and its SDC makes the code pins false paths (``tests/test_block_sdc.py``). signoff's arcs check does not simulate these checks (pending: ``plan:tool:select_checks``)
   * - S2
     - The claim that a ring of sg13g2_nand2_1 and a short delay cell outruns the first sg13g2_dfrbp_1 divider did not hold: the tgdly2_1 ring ran at 247 ps (ff) and 384 ps (tt), above the flop's toggle limit of 180 ps (ff) and 275 ps (tt). A ring of a NAND2 and two inverters (140 ps at ff) did break the divider, so the failure is real for faster rings.
     - low
     - ring_jitter must show that the first divider's output is exactly half the ring frequency, so a ring that outruns its flop fails instead of reading a wrong frequency.
     - the spec row ring_divide, which judges the ring periods in every period of each thadl ring's first divider flop at both corners
   * - S3
     - The two dlypair rings, each with its own NAND2 and feedback wire, cannot resolve a skew limit of 2 ps. Routing and NAND2 mismatch shift each ring by several ps, two rings running together can lock, and a period sums both edges, so equal and opposite edge skews read as zero. Not simulated, because dlypair_1 is not built.
     - medium
     - Each line is measured alone in one shared loop with matched wires, with a calibration setting that measures the selector's own difference, and the result is reported as mean skew.
     - the proving block's dlypair loop (pending: ``plan:block:dlypair_rings``)
   * - S4
     - A Verilog specify path is inertial. In Icarus Verilog 13 a 1.6 ns path dropped a 1 ns pulse, and neither PATHPULSE$ nor the pulse plusargs changed that, while a 24-unit ngspice chain passed the pulse 1.21 ns wide (tt).
     - medium
     - The Verilog models pass every pulse that the cell passes (a transport delay passed every pulse in the same run), and a Verilog test drives a pulse shorter than the code 15 delay.
     - pdly4's model delays each change in a transport delay line, and ``tests/test_verilog_pulses.py`` drives a pulse twice the shortest (0.542 and 0.342 ns, shorter than the code 15 delay) at codes 0 and 15, with and without ``-gspecify``, and a train of pulses through the committed model
   * - S5
     - The pdly4 characterisation count is 2 cells x 2 corners x (2 codes x 49 points + 14 codes x 3 points) = 560 runs, not 340. At 5.5 s a run that is 51 CPU-minutes, and CI on two cores then reaches the hard limit of 120 minutes.
     - medium
     - The budget is about 105 CPU-minutes in all. pdly4_1 and pdly4_2 share their code offsets, checked at one point, and each fault rebuilds and checks only the cell that it touches.
     - stage times printed by every CI run, the sections CI time, thadl_pdly4_1's characterisation, Four cells and The central benches below, and the three fault entries of thadl_pdly4_1, each of which rebuilds and checks that cell alone (pending: ``plan:char:pdly_offsets_shared``, ``plan:budget:two_cores``)

Findings of the first cells
---------------------------

The schematic sizing study (``study/sizing``) gave two results that the plan did not expect.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - Row
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - F1
     - thadl_tgdly4_1 with four minimum TGs keeps its rise and fall delays within 15% at tt with 10 fF (1.045), but not at tt with 50 fF (1.168) or at ss with 1 fF (1.189). Widening the TG PMOS to 0.40 um held 1.09 over all six points.
     - medium
     - The TGs keep the minimum length, and the TG PMOS is 0.40 um wide. With the drive-1 output inverter (0.74/1.12 um) and an input PMOS of 0.8 um, rise over fall at 23.4 fF is within the 15% of the specification at both corners on the extracted netlist.
     - spec rows tgdly4_rise_fall and tgdly4_slew_ratio of the delay_cells testbench, at typ_1p20V_25C and slow_1p08V_125C
   * - F2
     - thadl_tgdly4_1 gives about half the delay per area of sg13g2_dlygate4sd3_1. In the delay_cells testbench at typ_1p20V_25C, with a copy of itself as the load, its shorter edge is 236.6 ps in 19.96 um2 against 382.1 ps in 16.33 um2, a factor of 0.51. The rail ties and the drive-1 output cost more area than four short TGs save.
     - low
     - None. The cell is the short, fine step of the library. thadl_hold_1 gives 1.88 times the delay per area of sg13g2_dlygate4sd3_1 on the same measure.
     - the raw delays printed by the delay_cells testbench

Review of the output stages
---------------------------

The drive-1 outputs, the two-stage output of the hold cells, the delay_cells testbench, the footprint rule, the pin rule, the order of dont_touch in the block and the budgets were read in a further review. It used the kit's Liberty tables, the hold repair and resizer of OpenROAD and two short OpenROAD runs, and no ngspice.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - Row
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - V1
     - A hold cell with a DLY footprint becomes the only hold buffer of OpenROAD's repair, which picks the cell with the best delay per area and inserts it only where the setup slack exceeds its delay. A path with 0.1 ns of hold violation and 1.3 ns of setup slack keeps its violation with a 1.4 ns hold_1, where sg13g2_dlygate4sd3_1 (0.39 ns) fixes it. On gcd with a hold margin of 0.5 ns the repair took hold_1 for all 41 pads and spent 1190 um2 against 621 um2 for the kit alone.
     - high
     - No thadl footprint contains DLY, DEL or dlygate. The hold cells are used by choice for violations larger than one kit delay cell, and their datasheet gives the flow settings.
     - ``tests/test_footprints.py`` on the committed Liberty of both corners, with a failing case for each rule, and the hold repair runs of ``python3 -m thadl.block.hold_repair``. With the thadl Liberty loaded as it ships, the repair picks sg13g2_dlygate4sd3_1 and closes the two-flop path (run short_as_shipped). With buffer pruning disabled it picks thadl_hold_1, which closes a violation of three kit delay cells in less area (long_hold_cells against long_kit_only) and leaves the short violation open (short_hold_cells).
   * - V2
     - The hold area figure used the shorter edge at 23.4 fF, while the margins of the plan were means of both edges at 64.8 fF. On the shorter edge the first layout gave 1.46 at tt, so the choice of edge alone flipped the verdict.
     - high
     - The figure is the one OpenROAD ranks by: the shorter edge, a copy of the cell as the load, over the area, against the same figure of sg13g2_dlygate4sd3_1, at both corners of the configuration.
     - spec row hold_area_ratio of the delay_cells testbench at typ_1p20V_25C and slow_1p08V_125C, and a unit test that works one ratio by hand from given delays and areas
   * - V3
     - A rule that put every pin on a Metal2 track at a pitch of 0.48 um could be met while the ihp-sg13g2 platform lays Metal2 tracks every 0.42 um, so the pins would still be reached off the grid.
     - medium
     - The rule is dropped. Pin access is judged by the routed block.
     - the detailed route of the proving block in ``make block`` and signoff routed
   * - V4
     - The budget table totalled 200 CPU-minutes and 111 wall minutes on two cores, while the text said 105, and CI must end in 60 minutes.
     - medium
     - One table of 88 CPU-minutes, about 55 wall minutes on two cores. pdly4 codes 1 to 14 drop to one point if the first extracted run needs it, and each fault checks only its own cell.
     - CI timed under ``taskset -c 0,1`` whenever a cell, bench or fault is added, in the sections CI time, thadl_pdly4_1's characterisation, Four cells and The central benches below (pending: ``plan:budget:two_cores``)
   * - V5
     - With one footprint a family, a setup repair may swap thadl_tgdly4_1 for thadl_tgdly2_1, which has the same output devices and is faster, so a delay placed on purpose would be halved.
     - medium
     - Each delay value has a footprint of its own. Only drive variants share one (hold_1 and hold_2, pdly4_1 and pdly4_2).
     - ``tests/test_footprints.py``, which fails when two cells of different delay share a footprint or two drives of one cell do not

Review of the matched pair, the pdly4 taps and the order of the next work
-------------------------------------------------------------------------

The plan for the pass-gate study, the double-height template with thadl_dlypair_1, thadl_pdly4_1 with its code testbench and faults, and pdly4's views and block ring was read in a further review, with three short probes: OpenROAD on double-height rows, and ngspice on a schematic pdly4 stage.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - Row
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - W1
     - Equal-length taps break the carries. The bypass wire loads the stage input in both settings of the select, but the branch-end wire lies in the path only when its stage is selected, so every selected stage adds its own delay e and t(C) = t0 + C LSB + e popcount(C). With 2 fF on both inputs of every select, the step from 7 to 8 was 0.17 LSB (A rising) and 0.34 LSB (A falling) at tt, below pdly_min_step, and 4 fF made it negative.
     - high
     - Branches are folded to start and end beside their select, the last unit's load is sized against an inner unit's, and every tap is held to one common length that is at most the study's limit, the tap capacitance at which e reaches 0.1 LSB. With the unit inv_tg_inv the study finds that limit at 0.46 fF (5.43 um of Metal1, 6.28 um of Metal2, no neighbour), and a tap of 0.18 fF balances e within 0.037 LSB, so the last unit's load needs nothing added.
     - the stage runs of ``python3 -m thadl.study.passgate`` with the tap capacitance swept at both corners and edges (``doc/study.rst``, section Taps), and the build of thadl_pdly4_1: every branch starts beside the previous stage's output and ends just left of its select (``tests/test_pdly_layout.py``), the top-level solve holds the eight taps to one length, and the matching check measures each at 3.520 um of Metal2 (3.32 um of wire, against the limit of 6.28 um) on the drawn GDS. pdly_codes at both corners and both edges on the extracted netlist gives steps within 0.887 and 1.315 LSB (``signoff sim signoff/thadl.toml pdly_codes`` on commit 9fe0f1a)

   * - W2
     - pdly4's characterisation does not fit. One schematic pdly4 copy on the characteriser's 28 ns window took 23.7 s at the slow corner, and the characteriser runs seven copies at once, so 476 runs cost over 100 CPU-minutes for pdly4_1 alone.
     - high
     - Full grid at code 0 only, the offsets of codes 1 to 15 from one deck that holds a copy at each code, code 15 checked at three points, windows sized for each cell, and the first extracted pdly4 run timed before the count is fixed.
     - the windows of each cell and edge, which the characteriser sizes from a pilot run (section CI time below), and the characterisation of the extracted thadl_pdly4_1, timed before its count was fixed (section thadl_pdly4_1's characterisation below). It takes 14 runs a corner, 28 in all (pending: ``plan:char:pdly_offsets_shared``, for thadl_pdly4_2)

   * - W3
     - Adding pdly4_1's circuit description puts it in the cell list, and the characteriser, the pulse measurement, the Liberty writer and the datasheet writer all assumed one input A, so ``make library`` would fail and CI turn red before pdly4's views exist. A pending row excuses a sign-off item, not a failing build or test.
     - medium
     - The work that draws pdly4_1 gives every view step cells with select pins: the circuit reader's select pins, a CDL and LEF with them as inputs, a Liberty with one timing group a code under a ``when`` condition and the slowest code as the unconditional arc, a Verilog model with one conditional path a code and an ``ifnone`` path, and a datasheet page with the delay of every code.
     - ``.ci/run`` green on the commit that adds thadl_pdly4_1, with the cell in every drawn check, logic, liberty and arcs

   * - W4
     - The fault that drops the equal-length constraint never reached the matching check on the GDS, because z3 was also to re-check the groups and stops the build before the GDS is written. On thadl_dlypair_1 the constraint does nothing, because the two lines are mirror images by construction.
     - medium
     - z3 keeps to the rule table, and the matching check judges the groups on the drawn shapes in the build. thadl_dlypair_1's line is placed once and drawn twice, the upper copy mirrored about the VDD rail, so its twin nets are equal by construction, which is stronger than the constraint. The placer's equal-length constraint therefore acts on pdly4, whose taps stand at different places, and the fault that drops it is caught there, in thadl_pdly4_1's build.
     - the matching check in the build of every cell with equal-length groups (``tests/test_matching.py``: one grid step apart passes, two fail, with the longer wire in either line, and a missing or garbled GDS fails), which thadl_dlypair_1 passes on its seven groups and thadl_pdly4_1 on its taps, judged on Metal2 alone, and the fault equal_length_dropped, whose entry runs thadl_pdly4_1's build: without the constraint the three taps that come along the row take 3.445 um and the build stops with the matching check's message

Findings of the pass-gate study
-------------------------------

The pass-gate study (``doc/study.rst``) gave two results that change the plan.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - Row
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - P1
     - The plan estimated C R_eq near 10 ps and t_buf at 15 to 20 ps, which gives m_opt between 2 and 3. The minimum TG has C R_eq of 7.9 ps and the minimum restoring inverter a t_buf of 47.6 ps at typ_1p20V_25C (14.2 and 86.8 ps at slow_1p08V_125C), so m_opt is 4.2 at both corners. A thadl_tgdly8_1 buffered every 2 switches would carry two inverters more, for a delay within 3 % of a spacing of 4 in the chain runs.
     - medium
     - thadl_tgdly8_1 is buffered every 4 switches, the divisor of 8 nearest m_opt, with an output stage of two inverters, so it inverts four times. Chains of 8, 12 and 16 TGs put spacings of 2 to 4 within 7 % of each other, so the choice costs little delay.
     - the figures and chain runs of ``python3 -m thadl.study.passgate``, ``tests/test_passgate.py`` on the committed results, and the cell itself (pending: ``plan:cell:thadl_tgdly8_1``)
   * - P2
     - The plan expected a unit with one minimum TG to take 85 to 95 ps and stated the LSB as an estimate of 60 to 110 ps. In a schematic pdly4 stage the unit of two minimum inverters around one minimum TG takes 57.95 ps at typ_1p20V_25C. The unit with two TGs gives 86 ps, but the LSB of its two edges lies 14 % either side of the stated one, which leaves 6 % of pdly_lsb for the extracted cell, and it needs four columns a unit where the plan sized three.
     - medium
     - The unit is two minimum inverters around one minimum TG, and the stated LSB is 58 ps. Its steps stay within 0.92 to 1.25 LSB and each edge's LSB within 11.3 % of the stated one.
     - the stage runs of ``python3 -m thadl.study.passgate`` and ``tests/test_pdly_unit.py``; pdly_codes on the extracted cell (pending: ``thadl:spec:pdly_lsb``, ``thadl:spec:pdly_min_step``, ``thadl:spec:pdly_max_step``)

Findings of thadl_pdly4_1
-------------------------

Drawing thadl_pdly4_1 and characterising its extracted netlist gave five results that the plan did not give. The figures come from ``make library`` on the commit that adds the cell, whose build and characterisation print them, unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - Row
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - Y1
     - The first stage's input carries the load of whichever of its TGs is on. Behind the plan's two inverters from A, a slow edge on A made that load move the delay, so the offset of code 15 from code 0 was 9.3 ps (rising) and 11.8 ps (falling) shorter at the grid's slowest input transition (2.51 ns into 0.3 pF) than at its middle point at typ_1p20V_25C, 4.6 and 13.7 ps at slow_1p08V_125C. The characterisation's check of the code-15 offsets at three points (within 1 ps) stopped the Liberty.
     - high
     - Four minimum inverters from A in place of two, so the first stage's input edge no longer follows A's. The cell inverts twelve times, not ten, and stays non-inverting. On the extracted cell the three code-15 offsets now agree within 1 ps at both corners, and the characterisation prints them.
     - the characterisation of the schematic stand-in with two inverters (first run of pdly4's characteriser, not kept), and the three-point check of every characterisation of thadl_pdly4_1, which passes on the extracted cell at both corners
   * - Y2
     - The select's two TGs need S and its complement on crossed gates (S on the bypass TG's PMOS and the branch TG's NMOS). With the TGs' diffusions joined by Metal1 across the channel, S and one complement could not both reach their gates.
     - medium
     - Each TG takes the complement from a minimum inverter of its own, its NMOS gate is contacted below the row and its PMOS gate above, S runs on Metal1 in the channel, and each TG's two diffusions are joined on Metal2. The select holds eight transistors, not six.
     - drc and lvs on thadl_pdly4_1, and the datasheet's trace of each select (``tests/test_datasheet.py``)
   * - Y3
     - The plan sized pdly4 at about 70 columns and 180 to 210 um2. The drawn cell has 146 transistors in 73 columns and is 43.68 x 7.56 um (330.22 um2), 1.6 to 1.8 times the estimate. The slices stand side by side with a contact pitch between them, so a unit costs 2.73 um of row where the study's two-unit solve found 2.40, a select with its complements and the joins of its diffusions is 3.8 um, and the straight crossings of the rail leave room unused in one half of most stages.
     - medium
     - None yet. The top-level solve keeps the narrowest of the splits of the branches between the halves, and the TGs of stages 1 to 3 share their output's diffusion. Units that share diffusion across a slice's edge and a freer order of the slices are the next step.
     - the build's printed columns, width and area
   * - Y4
     - The first look at the codes on the extracted cell, with every select TG of minimum length (the characterisation's offsets at typ_1p20V_25C, 0.3294 ns into 64.8 fF), was monotonic but uneven. The branch of one unit added 92.2 ps rising, two units 174.4, four 320.1 and eight 602.4, so each selected stage carried about 19 ps beyond 72.9 ps a unit, and the step from 7 to 8 was 15.7 ps (0.20 of the corner's LSB of 79.3 ps) rising and 48.2 ps (0.56 of 86.6 ps) falling. The branch's end drives its tap of 3.32 um of Metal2, the Metal2 that joins the branch TG's two diffusions and the Metal1 of its vias and straps, well beyond an inner unit's output load and the study's 0.46 fF.
     - high
     - The bypass TG of each select is 0.24 um long, so that the bypass carries the delay that the branch's end takes from its load, and each stage's step is its units' delay again. The length comes from a sweep of 0.13 to 0.34 um on the extracted netlist at both corners (not kept). The last stage keeps a minimum bypass TG, because a slower edge into the drive-1 inverter in code 0 alone moved the codes' offsets with the output load by 1.4 ps, past the characterisation's 1 ps check, so its step from 7 to 8 keeps its branch end's extra delay. On the extracted cell the steps at the middle point now lie within 0.91 to 1.29 LSB (rising) and 0.89 to 1.30 LSB (falling) at typ_1p20V_25C and within 0.93 to 1.23 and 0.89 to 1.32 LSB at slow_1p08V_125C, the largest each time from 7 to 8, from the Liberty's tables of every code. The LSB stays above the stated 58 ps, at 74.0 ps (rising) and 82.7 ps (falling) at typ_1p20V_25C, 28 % and 43 % over, because the extracted unit is slower than the study's schematic one.
     - pdly_codes at both corners on the extracted netlist, whose steps lie within 0.887 and 1.315 LSB at both corners, the largest from 7 to 8, and whose offsets lie within 5.1 ps of the Liberty's at typ_1p20V_25C (``tests/test_pdly_codes.py``) (pending: ``thadl:spec:pdly_lsb``)
   * - Y5
     - The footprint thadl_pdly4 holds dly, which OpenROAD's hold repair takes as a delay buffer (Design review, row V1), so the Liberty writer refused it.
     - low
     - The drives of pdly4 share the footprint thadl_prog4.
     - the Liberty writer's footprint check and ``tests/test_footprints.py``

Budget of the nine-cell library
-------------------------------

The first CI runs with the pass-gate study and two cells were read against the budget of row V4. The row was found by measurement, and the architecture is unchanged apart from the budget.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - Row
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - X1
     - The budget left out the sign-off's own simulations, which grow with every cell and table. ring_jitter put every ring in one deck, so each ring was simulated at the fastest ring's steps up to the slowest ring's stop time, and each added ring lengthened one single-threaded run. The delay_cells testbench held every cell in one run as well. The characteriser's 14 ns settling window, sized for thadl_hold_1 at the slow corner, was spent on every cell and edge, and ``tests/test_hold_repair.py`` ran every hold repair run of ``make library`` again. Nine cells on this basis came to roughly 250 CPU-minutes.
     - high
     - ring_jitter and delay_cells are benches given as a command, which run one ngspice process a ring or a cell, side by side, each only as long as its own ring or cell needs. The characteriser sizes each cell's rising and falling windows at each corner from a pilot run, and the pulse measurement sizes its later runs from its first. A run that has not settled still fails. The hold repair test judges the runs that ``make library`` wrote. The budget below gives CPU-minutes a cell for every stage and a projection for nine cells.
     - the stage minutes that CI prints, each check's seconds in the sign-off's ``report.json``, and the section CI time below

CI time
-------

These figures come from four runs of ``.ci/run`` on clean clones on this machine with an empty HOME, two cells at each (thadl_tgdly4_1 and thadl_hold_1): commit 99b29ae, before each ring and cell ran alone, and commits 3351220 (two cores) and 4525bcf (eight cores), after. The two differ only in a guide that CI does not read. The two runs under ``taskset -c 0,1`` ran side by side, each on two cores of its own, and the two runs on eight cores ran one after the other with nothing else on the machine.

.. list-table::
   :header-rows: 1

   * - Stage
     - 8 cores, before (CPU / wall min)
     - 8 cores, after
     - 2 cores, before
     - 2 cores, after
   * - install, build, pass-gate study, extraction
     - 1.93 / 0.86
     - 1.74 / 0.80
     - 1.83 / 1.15
     - 1.88 / 1.17
   * - characterisation, two corners
     - 4.44 / 0.68
     - 2.73 / 0.47
     - 3.48 / 1.80
     - 2.66 / 1.40
   * - pulse measurement
     - 1.53 / 0.80
     - 0.95 / 0.51
     - 1.39 / 0.73
     - 0.89 / 0.45
   * - hold repair runs
     - 0.87 / 0.80
     - 0.93 / 0.86
     - 0.87 / 0.82
     - 0.86 / 0.81
   * - delay_cells testbench and datasheets
     - 0.85 / 0.46
     - 0.88 / 0.29
     - 0.89 / 0.48
     - 0.73 / 0.39
   * - block flow and cell count
     - 1.74 / 1.06
     - 2.18 / 1.26
     - 1.76 / 1.27
     - 1.81 / 1.32
   * - unit tests
     - 3.72 / 1.92
     - 2.54 / 0.91
     - 3.40 / 2.32
     - 2.09 / 1.29
   * - sign-off
     - 7.54 / 3.27
     - 4.51 / 1.18
     - 7.05 / 4.24
     - 4.23 / 2.26
   * - whole run (``/usr/bin/time``)
     - 22.78 / 9.97
     - 16.59 / 6.40
     - 20.77 / 12.93
     - 15.27 / 9.22

The whole run fell by 27 % of its CPU-minutes on eight cores and by 26 % on two. The sign-off's spec check took 195 s before and 70 s after on eight cores. Its other checks took about the same time in both runs (drc 11 s, abutment 11 s, routed 15 s, logic 8 to 13 s and arcs 12 to 14 s on eight cores, lvs, pex, lef, liberty and rebuilt under 1 s each).

The cost of each cell comes from the run folders of the eight-core run after the change. Each figure is the sum of the wall times of the cell's single-threaded ngspice runs, which is close to their CPU time where no more runs than cores go at once.

.. list-table::
   :header-rows: 1

   * - Stage
     - thadl_tgdly4_1 (CPU min)
     - thadl_hold_1 (CPU min)
     - grows with
   * - characterisation, both corners (9 runs a corner)
     - 0.91
     - 1.77
     - each cell, its windows and its tables
   * - pulse measurement (28 runs)
     - 0.26
     - 0.68
     - each cell
   * - delay_cells testbench, both corners, in ``make library`` and again in the sign-off
     - 2 x 0.28
     - 2 x 0.48
     - each delay cell, and 2 x 0.14 for sg13g2_dlygate4sd3_1
   * - ring_jitter in the sign-off, both corners
     - 0.33
     - 1.42
     - each ring, and 0.44 for the sg13g2_dlygate4sd3_1 ring
   * - arcs and logic in the sign-off (8 ngspice runs)
     - 0.62
     - 0.70
     - each cell and each of its tables

The rest does not grow with the cells: the pass-gate study (1.2 CPU-minutes), the hold repair runs (0.9), the unit tests (2.5, of which the ngspice runs of ``tests/test_stop_rule.py`` take about 1.4) and the build and drawn checks (under 0.3 a cell). The block flow (2.2) grows with the block, and the router's pin access takes about 1.3 CPU-minutes of it, in global and in detailed routing (79 s of the flow's CPU in a two-core run).

Projection for the nine cells
-----------------------------

The projection scales the measured cells. tgdly2_1 and nrdly_1 are taken as thadl_tgdly4_1, hold_2 as thadl_hold_1, tgdly8_1 and dlypair_1 as two thadl_tgdly4_1 each (dlypair_1 with two rings). pdly4_1's characterisation is the estimate of row W2 (about 20 CPU-minutes at both corners from a schematic copy), and pdly4_2's is 16, because it shares the code offsets. The sign-off's arcs and logic on a pdly4 cell, with a table a code at each corner, are not timed yet and are taken as about 15 CPU-minutes each, which is 16 tables of a cell ten times the size of thadl_tgdly4_1.

.. list-table::
   :header-rows: 1

   * - Part
     - CPU-minutes
   * - stages that do not grow with the cells (install, study, hold repair runs, unit tests, block flow with every ring)
     - 9
   * - tgdly2_1, tgdly4_1, nrdly_1 (3.1 each)
     - 9
   * - hold_1, hold_2 (6.1 each)
     - 12
   * - tgdly8_1, dlypair_1 (6.2 each)
     - 12
   * - pdly4_1 (build 2, characterisation 20, pulses 2, arcs and logic 15, ring at code 15 3, drawn checks 1)
     - 43
   * - pdly4_2 (as pdly4_1, with 16 for its characterisation)
     - 39
   * - benches to come: pdly_codes (12 runs of 16 copies), dlypair_skew (12 runs), nrdly_level, restorer_sweep
     - 15
   * - five faults, each rebuilding and checking one cell
     - 10
   * - total
     - about 150

Eight ngspice runs at once gave a speed-up of 5.6 on this machine, and the block flow, the hold repair runs and the study's serial parts add about 3 wall minutes. On eight cores the nine cells should then take about 30 wall minutes, within the specification's 60. On two cores they come to about 80, over the 60 and within the hard limit of 120. pdly4's characterisation and its arcs and logic in the sign-off are about half of the total, so they are timed first when pdly4_1 is drawn (pending: ``plan:budget:two_cores``).

The third cell
--------------

thadl_dlypair_1 cost about twice what the projection gave it. These figures come from two runs of ``.ci/run`` on clean clones of main with three cells, one on eight cores (commit 93708df, whose only failure was the order of the pulse file, fixed in the next commit) and one under ``taskset -c 0,1`` (commit 667578e, green), each with the machine otherwise idle but for a few seconds of unit tests during the first. The columns for two cells are the runs after the change in section CI time.

.. list-table::
   :header-rows: 1

   * - Stage
     - 8 cores, two cells (CPU / wall min)
     - 8 cores, three cells
     - 2 cores, two cells
     - 2 cores, three cells
   * - install, build, pass-gate study, extraction
     - 1.74 / 0.80
     - 2.22 / 1.26
     - 1.88 / 1.17
     - 2.26 / 1.65
   * - characterisation, two corners
     - 2.73 / 0.47
     - 6.46 / 1.00
     - 2.66 / 1.40
     - 6.38 / 3.28
   * - pulse measurement
     - 0.95 / 0.51
     - 2.41 / 1.26
     - 0.89 / 0.45
     - 1.79 / 0.92
   * - hold repair runs
     - 0.93 / 0.86
     - 1.03 / 0.97
     - 0.86 / 0.81
     - 0.83 / 0.79
   * - delay_cells and dlypair_skew testbenches, datasheets
     - 0.88 / 0.29
     - 2.13 / 0.48
     - 0.73 / 0.39
     - 1.66 / 0.89
   * - block flow and cell count
     - 2.18 / 1.26
     - 3.19 / 1.63
     - 1.81 / 1.32
     - 2.77 / 1.85
   * - unit tests
     - 2.54 / 0.91
     - 3.25 / 1.39
     - 2.09 / 1.29
     - 3.04 / 2.05
   * - sign-off
     - 4.51 / 1.18
     - 7.63 / 1.78
     - 4.23 / 2.26
     - 6.75 / 3.41
   * - whole run (``/usr/bin/time``)
     - 16.59 / 6.40
     - 28.45 / 9.89
     - 15.27 / 9.22
     - 25.60 / 14.93

The pair added about 11 CPU-minutes, where the projection gave 6.2. Summed over its run folders in the eight-core run, its characterisation took 3.76 CPU-minutes against 0.97 for thadl_tgdly4_1, and its pulses 1.13 against 0.35. Each of its two arcs is characterised on the whole cell, with the other line held, so every run carries twice the devices, and each arc has a pilot run for each level of the other input. The sign-off grew by 3.1 CPU-minutes with its arcs and logic of two arcs, its two rings and the dlypair_skew testbench with its 10 samples, which ``make library`` also runs (0.73 CPU-minutes) so that the datasheet can quote it. The projection for the nine cells rises by the same 5 CPU-minutes to about 155, and tgdly8_1, which has twice the devices of thadl_tgdly4_1 on one arc, is still taken at 6.2.

thadl_pdly4_1's characterisation
--------------------------------

The characterisation of thadl_pdly4_1 was timed before its run count was fixed (row W2). The characteriser takes 14 runs at each corner: the leakage of the 32 input states, the select pins' capacitance, three pilot runs that size the windows (code 0 and code 15 at the fastest ramp into the largest load, code 15 at the grid's middle point), code 0 over the grid (one run for each of the seven input transitions, with the seven loads in it), code 15 at the grid's smallest and largest point, and one run that holds a copy at each of the 16 codes at the middle point.

The first run of the characteriser, on a schematic stand-in with two inverters from A, took 13 runs a corner and 31.1 CPU-minutes for both corners. On the extracted cell, before any cut, it took 40.33 CPU-minutes. Three cuts brought it to 21.38 CPU-minutes, with four runs at once on four cores, and every table that the Liberty needs was kept:

.. list-table::
   :header-rows: 1

   * - Cut
     - Before (CPU s, both corners)
     - After
   * - leakage from one copy, one operating point for each input state, in one ngspice process
     - 365
     - 17.6
   * - every deck of a cell with select pins starts its operating point with gmin stepping (code 0 over the grid)
     - 1102
     - 838
   * - the same, and the run of every code takes its windows from its own pilot of code 15 at the middle point, not from the fastest ramp into the largest load
     - 318
     - 259

A run's CPU seconds grow with the number of processes that share the machine, so the same 28 runs have given different totals:

.. list-table::
   :header-rows: 1

   * - Run
     - typ_1p20V_25C (CPU min)
     - slow_1p08V_125C (CPU min)
     - both
   * - the characteriser on pdly4_1 alone, four runs at once on four cores
     - not split
     - not split
     - 21.38
   * - ``make library`` on eight cores
     - 11.58
     - 14.73
     - 26.31
   * - ``.ci/run`` on a clean clone of commit d670ee4, eight cores
     - 12.79
     - 18.50
     - 31.29
   * - ``.ci/run`` on a clean clone of commit 095def0, eight cores, beside three other jobs of two ngspice or OpenROAD processes each
     - 17.33
     - 24.84
     - 42.17

In the last run the 14 runs at slow_1p08V_125C took (CPU s): leakage 9.6, select pins 12.7, the three pilots 22.6, 23.3 and 24.5, code 0 over the grid 130.6 to 195.5 a run (1046.6 in all, the slowest input transition the longest), code 15 at the grid's ends 65.1, and every code 286.2, 1490.6 in all. Code 0 over the grid is 70 % of it. In every run of the whole library the characterisation took more than 25 CPU-minutes, over the 20 of the projection for the nine cells above. The next cuts are a coarser time step in the runs of the grid and the sharing of the code offsets by both drives (pending: ``plan:char:pdly_offsets_shared``, ``plan:budget:two_cores``).

Four cells
----------

With thadl_pdly4_1 drawn, CI no longer fits the specification's 60 minutes on two cores. These figures come from two runs of ``.ci/run`` on clean clones of main with an empty HOME, both green with SIGNOFF OPEN: commit 095def0 on eight cores and commit 8d049d0 under ``taskset -c 0,1``, which differ only in this document. Both ran while other jobs (two ngspice or OpenROAD processes each, three at a time) used the machine's other cores, and the eight-core run shared its cores with them, so their CPU-minutes are above those of an idle machine (section thadl_pdly4_1's characterisation). The columns for three cells are those of section The third cell.

.. list-table::
   :header-rows: 1

   * - Stage
     - 8 cores, three cells (CPU / wall min)
     - 8 cores, four cells
     - 2 cores, three cells
     - 2 cores, four cells
   * - install, build, pass-gate study, extraction
     - 2.22 / 1.26
     - 2.24 / 0.73
     - 2.26 / 1.65
     - 2.76 / 1.68
   * - characterisation, two corners
     - 6.46 / 1.00
     - 54.48 / 10.32
     - 6.38 / 3.28
     - 64.16 / 33.78
   * - pulse measurement
     - 2.41 / 1.26
     - 16.71 / 8.64
     - 1.79 / 0.92
     - 15.16 / 7.73
   * - hold repair runs
     - 1.03 / 0.97
     - 1.40 / 1.36
     - 0.83 / 0.79
     - 1.18 / 1.13
   * - delay_cells and dlypair_skew testbenches, datasheets
     - 2.13 / 0.48
     - 3.27 / 0.73
     - 1.66 / 0.89
     - 2.69 / 1.47
   * - block flow and cell count
     - 3.19 / 1.63
     - 4.51 / 2.14
     - 2.77 / 1.85
     - 4.24 / 2.80
   * - unit tests
     - 3.25 / 1.39
     - 6.44 / 3.62
     - 3.04 / 2.05
     - 5.43 / 3.93
   * - sign-off
     - 7.63 / 1.78
     - 33.12 / 8.73
     - 6.75 / 3.41
     - 24.54 / 12.53
   * - whole run (``/usr/bin/time``)
     - 28.45 / 9.89
     - 122.35 / 36.42
     - 25.60 / 14.93
     - 120.31 / 65.20

thadl_pdly4_1 added about 94 CPU-minutes, though part of that is the load of the other jobs. Its characterisation took 42.2 CPU-minutes in the eight-core run and 50.3 in the two-core run, and its pulse measurement runs two searches at a time whatever the cores, 14 runs a polarity at code 15, so that stage takes as long on eight cores as on two. In the sign-off, arcs re-simulated its 17 timing groups a corner (one a code and the unconditional one) (482 s on eight cores, 643 s on two) and logic took 329 and 416 s. The projection of section Projection for the nine cells gave pdly4_1 43 CPU-minutes.

The central benches
-------------------

With the select windows, the pdly_codes testbench, the ring of thadl_pdly4_1 and the fault pdly_select_swap, CI takes these figures. They come from two runs of ``.ci/run`` on clean clones of main with an empty HOME, both green with SIGNOFF OPEN: commit f893e8b on eight cores, alone on the machine for its first 41 minutes, and commit fe1c7da under ``taskset -c 0,1``, which differs from it only in two refactors of the commands and started 41 minutes into the eight-core run, so the two shared cores 0 and 1 for its first 20 minutes. The columns for four cells are those of section Four cells.

.. list-table::
   :header-rows: 1

   * - Stage
     - 8 cores, four cells (CPU / wall min)
     - 8 cores, central benches
     - 2 cores, four cells
     - 2 cores, central benches
   * - install, build, pass-gate study, extraction
     - 2.24 / 0.73
     - 2.99 / 1.09
     - 2.76 / 1.68
     - 2.72 / 1.67
   * - select windows
     - none
     - 11.25 / 2.82
     - none
     - 8.83 / 4.57
   * - characterisation, two corners
     - 54.48 / 10.32
     - 59.68 / 11.15
     - 64.16 / 33.78
     - 56.04 / 28.39
   * - pulse measurement
     - 16.71 / 8.64
     - 17.24 / 8.74
     - 15.16 / 7.73
     - 14.29 / 7.29
   * - hold repair runs
     - 1.40 / 1.36
     - 1.42 / 1.36
     - 1.18 / 1.13
     - 1.19 / 1.14
   * - delay_cells, dlypair_skew and pdly_codes testbenches, datasheets
     - 3.27 / 0.73
     - 6.38 / 2.58
     - 2.69 / 1.47
     - 4.10 / 2.31
   * - block flow and cell count
     - 4.51 / 2.14
     - 7.40 / 4.51
     - 4.24 / 2.80
     - 5.68 / 3.93
   * - unit tests
     - 6.44 / 3.62
     - 6.44 / 3.45
     - 5.43 / 3.93
     - 6.42 / 4.52
   * - sign-off
     - 33.12 / 8.73
     - 64.81 / 17.94
     - 24.54 / 12.53
     - 52.59 / 28.74
   * - whole run (``/usr/bin/time``)
     - 122.35 / 36.42
     - 177.81 / 53.82
     - 120.31 / 65.20
     - 152.03 / 82.70

The stages that cost most are pdly4's characterisation (46.3 CPU-minutes of the 59.68 in the eight-core run, 14 runs a corner), the sign-off, and the pulse measurement, which runs two searches at a time whatever the cores. In the eight-core sign-off the spec check took 948 s, most of it the pdly4 ring of ring_jitter at slow_1p08V_125C, one single-threaded ngspice run of about 12 minutes (the ring costs about 19 CPU-minutes at both corners), and the 12 runs of pdly_codes (about 12 CPU-minutes). arcs took 344 s and logic 315 s. The faults check took 127 s for its three faults, since the clean runs of the spec rows that pdly_select_swap must fail are those of the spec check. ``make library`` runs pdly_codes at both corners without its mismatch samples (3.00 CPU-minutes), so those two runs are made again in the sign-off. On two cores CI took 82.7 wall minutes, over the specification's 60 and within the hard limit of 120.

Two later runs on clean clones of d2e9bae, with the same cells, benches and faults (the Verilog model of thadl_pdly4_1 holds its unknown X in a reg of its own), were both green with SIGNOFF OPEN, each alone on the machine. On eight cores the stages summed to 98.5 CPU-minutes and the run took 29.8 wall minutes from the clone to the last line of its log; under ``taskset -c 0,1`` they summed to 83.7 CPU-minutes and the run took 46.5 wall minutes (characterisation 31.72 / 16.41, pulse measurement 8.03 / 4.19, sign-off 27.31 / 15.58, its spec check 850 s). Each stage cost about half the CPU-minutes of the runs in the table, on the same decks, so the difference lies in the machine: two-core CI with four cells fits the specification's 60 minutes on the machine of the later runs and not on that of the earlier ones. CI with every cell is not timed yet (pending: ``plan:budget:two_cores``).
