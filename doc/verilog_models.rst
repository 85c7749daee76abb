Verilog models
==============

The Verilog model of a delay or hold cell follows A with the delays of the typical Liberty, and it passes exactly the pulses that the extracted cell passes at typ_1p20V_25C. Icarus Verilog ignores ``PATHPULSE$`` and the pulse plusargs, so the pulse limits are built into the model itself. ``thadl.views.verilog.render`` writes the model from the circuit description and a ``Timing``, which holds the two delays, the table point that they come from, and the shortest high and low pulses. A cell of two lines, such as thadl_dlypair_1, gets the filter, the hold and the path below once for each line (``(A1 => X1)`` and ``(A2 => X2)``), each with the delays of its own arc and the pulses of its own output.

The model
---------

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Part
     - Function
   * - ``filter``
     - A ``buf`` whose rise delay is the shortest high pulse and whose fall delay is the shortest low pulse. Its inertial delay drops every shorter pulse.
   * - ``held``
     - Takes the filter's output, but only once X has taken the change before. It matters only where a shortest high and low pulse add up to less than the delay.
   * - ``specify``
     - ``(A => X) = (rise, fall)`` with the typical Liberty's delays, written with every digit that they are given with. The simulation rounds them to 1 ps.

With ``-gspecify``, X changes exactly the Liberty delay after A, because the filter has decided before the path delay runs out. Without ``-gspecify``, Icarus drops the path and X follows the filter alone, so an edge arrives after the shortest pulse of its polarity instead of the Liberty delay. Which pulses pass is the same in both cases. The logic check of the sign-off compiles without ``-gspecify`` and waits at least 10 ns a vector, so it sees X = A.

The writer refuses a timing in which a shortest pulse is longer than the delay of the edge that starts it, because the model would then have to move X before it knows whether the pulse passes. It also refuses rise and fall delays that differ by a shortest pulse or more, since a pulse that passes would leave X with a glitch of zero width.

Select pins
-----------

A cell with select pins, such as thadl_pdly4_1, passes pulses several times shorter than its delays (0.271 and 0.171 ns against 1.05 to 2.16 ns), so a train of pulses holds several edges inside the cell at once. A path delay in Icarus Verilog 13 keeps only one of them (see below), so the model of such a cell carries its delays in a delay line of its own.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Part
     - Function
   * - ``filter``
     - As in the other models, with the shortest pulses of the cell's output in the pulse file. They are measured at code 15, so the model passes exactly the cell's pulses at that code alone.
   * - ``line``
     - Takes each change of the filter's output after the delay of the present code less the filter's delay of that edge, as a transport delay (``line <= #(...) passed``), so every pulse that passes the filter comes out, each edge the code's delay after A. The delays of code 0 to 15 are those of the typical Liberty's timing group of each code (the group whose ``when`` gives those levels). A select pin that is x or z takes the delays of the unconditional arc, which is that of the slowest code.
   * - window checks
     - Flag a change of a select pin inside its window after an edge of A, and hold X unknown through ``unknown``, which masks X (``assign X = unknown ? 1'bx : line``) while the delay line goes on beneath it (see Select windows below).
   * - ``specify``
     - One conditional path for each code, ``if (S0 == 1'b0 && S1 == 1'b0 && S2 == 1'b0 && S3 == 1'b0 && PATHS) (A => X) = (rise, fall);`` for code 0, and a ``$setuphold`` for each window. ``PATHS`` is 0, so no path is enabled, and with no ``ifnone`` path Icarus then adds no delay of its own. The paths keep the Liberty's delays of each code in the model for the tools that read them.

X takes the same delays with and without ``-gspecify``. The writer fails when a code has no timing group or more than one, when a group's ``sdf_cond`` gives other levels than its ``when``, and when a code is slower than the unconditional arc on either edge. The limits of the filter are checked against the delays of every code, so a shortest pulse longer than the delay of code 0 fails the writer. Because the paths are never enabled, an SDF file written from the Liberty's ``sdf_cond`` finds no path to annotate.

Select windows
--------------

A change of a select pin while an edge of A travels through that pin's stage can put a pulse on X, and ``python3 -m thadl.char.select`` measures, for each pin, the window around each edge of A in which it does. The typical Liberty holds each window as a non-sequential setup and hold on the pin, related to A (``non_seq_setup_rising`` with ``rise_constraint`` for a rising pin after a rising A, and so on), and the model reads them at the input transition of the delays. A window from ``start`` to ``end`` ns after the edge is the setup ``-start`` and the hold ``end``.

The model writes each window twice. ``$setuphold(posedge A, posedge S3, -start, end);`` in the specify block serves simulators that run timing checks. Icarus Verilog 13 parses timing checks and runs none of them, so an ``always`` block on each edge of the pin also compares the time since the last edge of A with the window. A change strictly inside it prints a line such as ``bench.dut: S3 rose 1.100 ns after A rose, inside its window of 0.922247 to 1.86893 ns`` and makes X unknown until the slowest code's edge would have come out, whatever edges the delay line still carries; X then follows the delay line again. Where several changes are flagged, the latest of their times ends the hold. A change at either limit, or outside, passes unflagged. The check times a change from the latest edge of A of each sense only, so a change inside the window of an earlier edge that is still in the cell, with a later edge of A outside its own window, passes unflagged; ``tests/test_verilog_pulses.py`` keeps that case as an expected failure. The writer fails on a window of a pin that is no select pin, a window given twice, one that does not start after the edge and end after its start, and one that ends no earlier than the slowest code's delay of its edge.

Path delays in Icarus Verilog 13
--------------------------------

The model is built around how Icarus Verilog 13 applies a path delay. ``test_icarus_path_delay`` in ``tests/test_verilog_pulses.py`` drives pulses of 0.6 and 1.2 ns through a path of 1 ns and keeps these results:

- Without ``-gspecify`` the specify block is not elaborated, and X follows A with no delay.
- The path counts from the last change of A, and when it runs out X takes the latest value that reached the path, not the value that started it. A pulse shorter than the path delay is therefore lost, as with an inertial delay.
- A distributed delay and a path delay on the same output give the longer of the two (a 0.5 ns transport delay gives 1 ns, and a 1.5 ns gate delay gives 1.5 ns).
- A transport delay as long as the path delay leaves the 0.6 ns pulse as a glitch of zero width, because the path then counts from the falling edge of A for both edges.

Only one change of X can wait on the path at a time. Where a shortest high and low pulse add up to less than the delay, a train of pulses that each pass can therefore come out with an edge late. Of the measured cells, only thadl_pdly4_1 is in this case, and its delay line above takes the place of the paths.

Measured pulses
---------------

``python3 -m thadl.char.pulse CELL ...`` measures each cell on ``build/extracted/CELL.spice`` and writes ``build/char/pulses.toml``. A is driven by straight ramps of 0.0966 ns from 20 to 80 % of the supply, which is the kit's second index point, and X is loaded by 0.0234 pF. The width of a pulse is taken at 50 % of the supply. A pulse passes when X crosses 50 % of the supply, and the run fails unless X is back within 1 % of its rail at its end. The first run of each polarity, the longest pulse, ends 6 ns after A and measures the time that X takes to come back within 1 % of its rail after the second edge of A. Every later run of that polarity ends twice that time after A, rounded up to 0.5 ns (1 and 1.5 ns for thadl_tgdly4_1, 4 and 4.5 ns for thadl_hold_1 in this version), so each cell's runs last as long as its own output needs. Each polarity is found by a bisection of 12 steps between 0.004 and 4.1 ns, so to 1 ps, and the value is the shortest width that passed. The longest pulse of each polarity also gives the delay of its first edge. The two bisections run side by side, one ngspice process each, with the runs under ``build/char/pulses/CELL/OUTPUT``.

Each output of a cell is measured on its own. In a cell of two lines the other line's input is held low and its output is loaded as the measured one. The file holds one table for each cell and output, named ``[CELL.OUTPUT]`` (``[thadl_tgdly4_1.X]``, ``[thadl_dlypair_1.X1]``), and each table names its input (``input = "A1"``) beside the widths, the delays, the corner, the netlist and the method.

The values below come from ``python3 -m thadl.char.pulse thadl_tgdly4_1 thadl_hold_1`` on the cells as drawn in this version.

.. list-table::
   :header-rows: 1

   * - Cell
     - Shortest high pulse
     - Shortest low pulse
     - Rise delay
     - Fall delay
   * - thadl_tgdly4_1
     - 0.272 ns
     - 0.251 ns
     - 0.3368 ns
     - 0.3317 ns
   * - thadl_hold_1
     - 1.249 ns
     - 1.381 ns
     - 1.8853 ns
     - 1.9103 ns

``make library`` runs the measurement after the characterisation and then writes each model with ``python3 -m thadl.views.verilog``, from these pulses and the delays of ``build/lib/thadl_typ_1p20V_25C.lib`` at an input transition of 0.0966 ns and a load of 0.0234 pF. ``tests/test_verilog_pulses.py`` runs the committed models in Icarus Verilog, with and without ``-gspecify``, and checks single edges, pulses 1.2 times and 0.8 times the shortest ones, and a train of 1.2 times pulses, against the committed typical Liberty and ``build/char/pulses.toml``. For thadl_pdly4_1 it also drives a high and a low pulse, each twice the shortest one and so shorter than any code's delay, at code 0 and at code 15, and checks that both come out whole, each edge after its code's delay. The test fails when the pulse file is missing, so you must build the library first.
