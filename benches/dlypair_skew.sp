dlypair_skew: skew between the two lines of thadl_dlypair_1
* signoff runs this deck at each corner and mismatch sample with the extracted thadl_dlypair_1,
* and then benches/dlypair_skew.py, which reads dlypair_skew.values from the run's folder and
* prints the skew and the delays of each line.

* Both lines are driven from one source and loaded by 23.4 fF each. The load is a capacitor, not
* a second pair, so that a mismatch sample moves the pair under test alone, and 23.4 fF and the
* ramp of 96.6 ps are a point of the Liberty tables, where each line's delay can be read beside
* its own arc.
Xpair a a x1 x2 vdd 0 thadl_dlypair_1
Cload1 x1 0 23.4f
Cload2 x2 0 23.4f

* One straight ramp on A: 96.6 ps from 20 to 80 %, so 161 ps from 0 to 100 %.
* A rises, X1 and X2 settle, A falls, X1 and X2 settle. The windows are those of thadl_tgdly4_1
* in the delay_cells bench, whose circuit each line has, and which cover 300 fF there. The stop
* time is a whole number of 2 ps steps after the last point of A's drive (see the delay_cells
* deck for why).
.param ramp = {96.6p / 0.6}
.param settle_rise = 10.5n
.param settle_fall = 5.5n
.param t_rise = 100p
.param t_fall = {t_rise + ramp + settle_rise}
.param t_stop = {t_fall + ramp + settle_fall}
.csparam t_fall = {t_fall}

Vdd vdd 0 {vdd}
Va a 0 PWL(0 0 {t_rise} 0 {t_rise + ramp} {vdd} {t_fall} {vdd} {t_fall + ramp} 0)

* Steps of 2 ps keep each skew within 0.02 ps, and each delay within 0.1 ps, of a run with 0.25 ps
* steps (mismatch seeds 1 to 5 at typ_1p20V_25C, and slow_1p08V_125C without mismatch).
.tran 2p {t_stop}

* Each line's delay is taken from A at 50 % of the supply to its X at 50 %, for each edge of A,
* and written in ps to dlypair_skew.values as lineN_EDGE_delay_ps. A measure that finds nothing
* leaves its vector unset, and the print that names it then fails the run. The measures print to
* /dev/null, so that no value reaches the log under a name that signoff would judge.
.control
set numdgt = 12
run
let v_dd = v(vdd)[0]
let v_mid = 0.5 * v_dd

* check that every X has settled, to 1 % of the supply, before A falls and at the end
foreach line 1 2
  unlet level
  meas tran level find v(x{$line}) at=$&t_fall > /dev/null
  if abs(level - v_dd) > 0.01 * v_dd
    echo "Error: X$line is at $&level V when A falls; move t_fall later"
  end
  let level = v(x{$line})[length(time) - 1]
  if abs(level) > 0.01 * v_dd
    echo "Error: X$line is at $&level V at the end; move t_stop later"
  end
end

* measure each line's delay on both edges
foreach edge rise fall
  foreach line 1 2
    unlet found
    meas tran found trig v(a) val=$&v_mid $edge=1 targ v(x{$line}) val=$&v_mid $edge=1 > /dev/null
    let line{$line}_{$edge}_delay_ps = found * 1e12
  end
end
print line1_rise_delay_ps line2_rise_delay_ps line1_fall_delay_ps line2_fall_delay_ps > dlypair_skew.values
rusage time
.endc
