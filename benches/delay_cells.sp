delay_cells: one delay cell on its three loads
* benches/delay_cells.py runs this deck once for each cell of the bench (thadl_tgdly4_1, thadl_hold_1,
* thadl_dlypair_1 and the reference sg13g2_dlygate4sd3_1), in a folder of its own, with header.spice
* (the corner), cells.spice (the extracted cells) and cell.spice. The last is written by
* thadl/bench/delay_cells.py and holds three copies of the cell, with every input driven from A.
* Each line of the cell is named by its output in lower case (x, or x1 and x2 for thadl_dlypair_1),
* and cell.spice lists them in the variable lines. On the copy on LINE_copy each line is loaded by
* the same line of a second copy (whose own outputs are left open), on the copy on LINE_c23p4f by
* 23.4 fF and on the copy on LINE_c300f by 300 fF.
.include header.spice
.include cells.spice
.include cell.spice

* One straight ramp on A drives every copy: 96.6 ps from 20 to 80 %, so 161 ps from 0 to 100 %.
* A rises, X settles, A falls, X settles.
* Delay from A to X at 50 % of the supply; transition of X from 20 to 80 %.
* Each value is printed in ps as LINE_LOAD_EDGE_delay_ps or LINE_LOAD_EDGE_slew_ps; benches/delay_cells.py
* reads them from the log, prints them under the cell's short name and prints the figures. The
* measures themselves print to /dev/null, so that each value is printed once, in ps; a measure
* that finds nothing still reports its failure in the log.
* The ramp and both loads of 23.4 and 300 fF are points of the kit's Liberty tables; there the
* delays and transitions of sg13g2_dlygate4sd3_1 lie within 1.5 % of its Liberty at both corners.

* Each edge of A is followed by the cell's own window, settle_rise and settle_fall in cell.spice
* (the table in thadl/bench_cells.py). If any X is still 1 % of the supply away when A falls or at
* the end, the control section prints an Error line, which voids the run.
* Both windows are whole numbers of 2 ps steps, so the run ends a whole number of steps after the
* last point of A's drive. After a breakpoint ngspice steps 0.1, 0.2, 0.4 and 0.8 of the maximum
* step and then whole steps, so on a quiet tail its time points lie half a step off the
* breakpoint's grid, and their sum falls short by rounding. A stop on those points leaves a
* remainder on which the kit's devices do not converge ("Timestep too small"). A stop on the
* breakpoint's grid stays half a step clear.
.param ramp = {96.6p / 0.6}
.param t_rise = 100p
.param t_fall = {t_rise + ramp + settle_rise}
.param t_stop = {t_fall + ramp + settle_fall}
.csparam t_fall = {t_fall}

Vdd vdd 0 {vdd}
Va a 0 PWL(0 0 {t_rise} 0 {t_rise + ramp} {vdd} {t_fall} {vdd} {t_fall + ramp} 0)

* Steps of 2 ps keep each value within 1 ps of a run with 0.5 ps steps.
.tran 2p {t_stop}

.control
run
let v_dd = v(vdd)[0]
let v_mid = 0.5 * v_dd
let v_lo = 0.2 * v_dd
let v_hi = 0.8 * v_dd
foreach line $lines
  foreach load copy c23p4f c300f
    * every edge must have settled, to 1 % of the supply, before the next one and at the end
    unlet level
    meas tran level find v({$line}_{$load}) at=$&t_fall > /dev/null
    if abs(level - v_dd) > 0.01 * v_dd
      echo "Error: $line with load $load is at $&level V when A falls; move t_fall later"
    end
    let level = v({$line}_{$load})[length(time) - 1]
    if abs(level) > 0.01 * v_dd
      echo "Error: $line with load $load is at $&level V at the end; move t_stop later"
    end
    foreach edge rise fall
      unlet found
      unlet ps
      meas tran found trig v(a) val=$&v_mid $edge=1 targ v({$line}_{$load}) val=$&v_mid $edge=1 > /dev/null
      let ps = found * 1e12
      echo "{$line}_{$load}_{$edge}_delay_ps = $&ps"
    end
    unlet found
    unlet ps
    meas tran found trig v({$line}_{$load}) val=$&v_lo rise=1 targ v({$line}_{$load}) val=$&v_hi rise=1 > /dev/null
    let ps = found * 1e12
    echo "{$line}_{$load}_rise_slew_ps = $&ps"
    unlet found
    unlet ps
    meas tran found trig v({$line}_{$load}) val=$&v_hi fall=1 targ v({$line}_{$load}) val=$&v_lo fall=1 > /dev/null
    let ps = found * 1e12
    echo "{$line}_{$load}_fall_slew_ps = $&ps"
  end
end
rusage time
.endc
