ring_jitter: rings of the proving block under supply ripple
* Each ring is built as the proving block builds it from block/block.toml: an sg13g2_nand2_1 with
* the feedback on A (the input nearer Y) and the enable on B, then the delay cells of [rings] in
* series, the last X fed back. That X also clocks the ring's first sg13g2_dfrbp_1 divider flop,
* whose Q_N drives its D. Q is left open, because the bench holds the first flop only. The same ring
* with one sg13g2_dlygate4sd3_1 runs beside them. benches/ring_jitter.py checks these rings against
* block/block.toml in the run's deck, measures the periods from waveforms that this deck writes, and
* prints the figures.
* Ports: thadl cells A X VDD VSS; sg13g2_dlygate4sd3_1 X A VDD VSS; sg13g2_nand2_1 Y A B VDD VSS;
* sg13g2_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS.

* Every ring has a supply of its own with a sine ripple of 60 mV peak (120 mV peak to peak), the
* amplitude of ngspice's SIN source. THADL architecture (section Sign-off) gives 60 mV without
* saying which, and the peak reading is the larger disturbance of the two, so the jitter is not
* understated. Each ripple period is about 7.3 ring periods at typ_1p20V_25C and about 4.3 at
* slow_1p08V_125C, which gives 6.8 to 11.8 ripple cycles over the 50 measured periods. The post
* script checks the amplitude, the cycle count, and that the ring's edges meet every sixteenth of
* the ripple cycle, so that the frequency is no harmonic of the ring at either corner.
.param ripple = 60m
.param ripple_on = 1
.param f_tgdly4_1 = 270meg
.param f_hold_1 = 46.6meg
.param f_dlygate4sd3_1 = 170meg

* The flops' reset is released 0.5 ns before the rings are enabled.
.param t_reset = 0.5n
.param t_enable = 1n
.param edge = 50p
.param skipped = 3
.param periods = 50
.param t_estimate = 25n
.csparam skipped = {skipped}
.csparam periods = {periods}
.csparam t_estimate = {t_estimate}
.csparam t_last_point = {t_enable + edge}
.csparam threshold = {vdd / 2}

Vreset reset_b 0 PWL(0 0 {t_reset} 0 {t_reset + edge} {vdd})
Venable enable 0 PWL(0 0 {t_enable} 0 {t_enable + edge} {vdd})

Vdd_tgdly4_1 vdd_tgdly4_1 0 SIN({vdd} {ripple * ripple_on} {f_tgdly4_1})
Xtgdly4_1_nand start_tgdly4_1 ring_tgdly4_1 enable vdd_tgdly4_1 0 sg13g2_nand2_1
Xtgdly4_1_1 start_tgdly4_1 ring_tgdly4_1 vdd_tgdly4_1 0 thadl_tgdly4_1
Xtgdly4_1_flop q_tgdly4_1 qn_tgdly4_1 ring_tgdly4_1 qn_tgdly4_1 reset_b vdd_tgdly4_1 0 sg13g2_dfrbp_1

Vdd_hold_1 vdd_hold_1 0 SIN({vdd} {ripple * ripple_on} {f_hold_1})
Xhold_1_nand start_hold_1 ring_hold_1 enable vdd_hold_1 0 sg13g2_nand2_1
Xhold_1_1 start_hold_1 ring_hold_1 vdd_hold_1 0 thadl_hold_1
Xhold_1_flop q_hold_1 qn_hold_1 ring_hold_1 qn_hold_1 reset_b vdd_hold_1 0 sg13g2_dfrbp_1

Vdd_dlygate4sd3_1 vdd_dlygate4sd3_1 0 SIN({vdd} {ripple * ripple_on} {f_dlygate4sd3_1})
Xdlygate4sd3_1_nand start_dlygate4sd3_1 ring_dlygate4sd3_1 enable vdd_dlygate4sd3_1 0 sg13g2_nand2_1
Xdlygate4sd3_1_1 ring_dlygate4sd3_1 start_dlygate4sd3_1 vdd_dlygate4sd3_1 0 sg13g2_dlygate4sd3_1
Xdlygate4sd3_1_flop q_dlygate4sd3_1 qn_dlygate4sd3_1 ring_dlygate4sd3_1 qn_dlygate4sd3_1 reset_b vdd_dlygate4sd3_1 0 sg13g2_dfrbp_1

* Steps of at most 5 ps keep each ring's mean period within 0.04 %, and its RMS and peak-to-peak
* jitter within 0.05 ps, of a run with 1 ps steps (the same rings at typ_1p20V_25C over 60 ns).
* Every device is evaluated at every step whether its ring runs or not, so the run time follows
* the stop time alone. The stop time is therefore set from a short run without ripple, to the
* slowest ring's 3 + 50 periods and two more, with 5 % added for the ripple.
* Each run ends a whole number of 5 ps steps after the last point of the enable's drive. After a
* breakpoint ngspice steps 0.1, 0.2, 0.4 and 0.8 of the maximum step and then whole steps, so on a
* quiet tail its time points lie half a step off the breakpoint's grid, and their sum falls short
* by rounding. A stop on those points leaves a remainder on which the kit's devices do not
* converge ("Timestep too small"). A stop on the breakpoint's grid stays half a step clear. The
* tran line gets six significant digits from $&, which hold that grid up to 999.995 ns.
.control
set wr_singlescale
set wr_vecnames

* estimate each ring's period without ripple
alterparam ripple_on = 0
reset
let t_first = t_last_point + ceil((t_estimate - t_last_point) / 5e-12 - 1e-6) * 5e-12
tran 2p $&t_first 0 5p
let t_stop = 0
foreach ring tgdly4_1 hold_1 dlygate4sd3_1
  unlet first
  unlet second
  unlet third
  meas tran first when v(ring_{$ring})=$&threshold rise=1 > /dev/null
  meas tran second when v(ring_{$ring})=$&threshold rise=2 > /dev/null
  meas tran third when v(ring_{$ring})=$&threshold rise=3 > /dev/null
  let needed = first + (skipped + periods + 2) * (third - second) * 1.05
  if needed > t_stop
    let t_stop = needed
  end
end
let t_stop = t_last_point + ceil((t_stop - t_last_point) / 5e-12 - 1e-6) * 5e-12
if t_stop > 999e-9
  echo "Error: the stop time $&t_stop s needs more than the six digits that the tran line gets"
end

* run every ring with its ripple and write the waveforms
alterparam ripple_on = 1
reset
tran 2p $&t_stop 0 5p
rusage time tranpoints
wrdata ring_jitter.data v(ring_tgdly4_1) v(q_tgdly4_1) v(vdd_tgdly4_1) v(ring_hold_1) v(q_hold_1) v(vdd_hold_1) v(ring_dlygate4sd3_1) v(q_dlygate4sd3_1) v(vdd_dlygate4sd3_1)
.endc
