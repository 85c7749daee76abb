delay_cells: thadl_tgdly4_1 and thadl_hold_1 beside sg13g2_dlygate4sd3_1
* One straight ramp on A drives every cell: 96.6 ps from 20 to 80 %, so 161 ps from 0 to 100 %.
* A rises, X settles, A falls, X settles. Each cell's X is loaded three ways: by a copy of the
* same cell (whose own X is left open), by 23.4 fF and by 300 fF.
* Delay from A to X at 50 % of the supply; transition of X from 20 to 80 %.
* Each value is printed in ps as CELL_LOAD_EDGE_delay_ps or CELL_LOAD_EDGE_slew_ps;
* benches/delay_cells.py reads them from the log and prints the figures. The measures themselves
* print to /dev/null, so that each value is printed once, in ps; a measure that finds nothing
* still reports its failure in the log.
* The ramp and both loads of 23.4 and 300 fF are points of the kit's Liberty tables; there the
* delays and transitions of sg13g2_dlygate4sd3_1 lie within 1.5 % of its Liberty at both corners.
* Ports, from the schematics: thadl cells A X VDD VSS; sg13g2_dlygate4sd3_1 X A VDD VSS.

* At the slow corner the slowest X (thadl_tgdly4_1 rising into 300 fF) is within 0.1 % of the
* supply by 14.8 ns, and thadl_hold_1 falling into 300 fF 10.2 ns after A falls. If any
* X is still 1 % of the supply away when A falls or at the end, the control section prints an Error
* line, which voids the run.
* The run ends 5920 steps of 2 ps after the last point of A's drive (at 28.001 ns, the first such
* point after 28 ns). After a breakpoint ngspice steps 0.1, 0.2, 0.4 and 0.8 of the maximum step
* and then whole steps, so on a quiet tail its time points lie half a step off the breakpoint's
* grid, and their sum falls short by rounding. A stop on those points leaves a remainder on which
* the kit's devices do not converge ("Timestep too small"). A stop on the breakpoint's grid stays
* half a step clear.
.param ramp = {96.6p / 0.6}
.param t_rise = 100p
.param t_fall = 16n
.param t_stop = {t_fall + ramp + 5920 * 2p}
.csparam t_fall = {t_fall}

Vdd vdd 0 {vdd}
Va a 0 PWL(0 0 {t_rise} 0 {t_rise + ramp} {vdd} {t_fall} {vdd} {t_fall + ramp} 0)

Xtgdly4_1_copy a x_tgdly4_1_copy vdd 0 thadl_tgdly4_1
Xtgdly4_1_copy_load x_tgdly4_1_copy open_tgdly4_1 vdd 0 thadl_tgdly4_1
Xtgdly4_1_c23p4f a x_tgdly4_1_c23p4f vdd 0 thadl_tgdly4_1
Ctgdly4_1_c23p4f x_tgdly4_1_c23p4f 0 23.4f
Xtgdly4_1_c300f a x_tgdly4_1_c300f vdd 0 thadl_tgdly4_1
Ctgdly4_1_c300f x_tgdly4_1_c300f 0 300f

Xhold_1_copy a x_hold_1_copy vdd 0 thadl_hold_1
Xhold_1_copy_load x_hold_1_copy open_hold_1 vdd 0 thadl_hold_1
Xhold_1_c23p4f a x_hold_1_c23p4f vdd 0 thadl_hold_1
Chold_1_c23p4f x_hold_1_c23p4f 0 23.4f
Xhold_1_c300f a x_hold_1_c300f vdd 0 thadl_hold_1
Chold_1_c300f x_hold_1_c300f 0 300f

Xdlygate4sd3_1_copy x_dlygate4sd3_1_copy a vdd 0 sg13g2_dlygate4sd3_1
Xdlygate4sd3_1_copy_load open_dlygate4sd3_1 x_dlygate4sd3_1_copy vdd 0 sg13g2_dlygate4sd3_1
Xdlygate4sd3_1_c23p4f x_dlygate4sd3_1_c23p4f a vdd 0 sg13g2_dlygate4sd3_1
Cdlygate4sd3_1_c23p4f x_dlygate4sd3_1_c23p4f 0 23.4f
Xdlygate4sd3_1_c300f x_dlygate4sd3_1_c300f a vdd 0 sg13g2_dlygate4sd3_1
Cdlygate4sd3_1_c300f x_dlygate4sd3_1_c300f 0 300f

* Steps of 2 ps keep each value within 1 ps of a run with 0.5 ps steps.
.tran 2p {t_stop}

.control
run
let v_dd = v(vdd)[0]
let v_mid = 0.5 * v_dd
let v_lo = 0.2 * v_dd
let v_hi = 0.8 * v_dd
foreach cell tgdly4_1 hold_1 dlygate4sd3_1
  foreach load copy c23p4f c300f
    * every edge must have settled, to 1 % of the supply, before the next one and at the end
    unlet level
    meas tran level find v(x_{$cell}_{$load}) at=$&t_fall > /dev/null
    if abs(level - v_dd) > 0.01 * v_dd
      echo "Error: X of $cell with load $load is at $&level V when A falls; move t_fall later"
    end
    let level = v(x_{$cell}_{$load})[length(time) - 1]
    if abs(level) > 0.01 * v_dd
      echo "Error: X of $cell with load $load is at $&level V at the end; move t_stop later"
    end
    foreach edge rise fall
      unlet found
      unlet ps
      meas tran found trig v(a) val=$&v_mid $edge=1 targ v(x_{$cell}_{$load}) val=$&v_mid $edge=1 > /dev/null
      let ps = found * 1e12
      echo "{$cell}_{$load}_{$edge}_delay_ps = $&ps"
    end
    unlet found
    unlet ps
    meas tran found trig v(x_{$cell}_{$load}) val=$&v_lo rise=1 targ v(x_{$cell}_{$load}) val=$&v_hi rise=1 > /dev/null
    let ps = found * 1e12
    echo "{$cell}_{$load}_rise_slew_ps = $&ps"
    unlet found
    unlet ps
    meas tran found trig v(x_{$cell}_{$load}) val=$&v_hi fall=1 targ v(x_{$cell}_{$load}) val=$&v_lo fall=1 > /dev/null
    let ps = found * 1e12
    echo "{$cell}_{$load}_fall_slew_ps = $&ps"
  end
end
.endc
