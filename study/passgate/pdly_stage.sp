pass-gate study: one stage of thadl_pdly4_1 with its branch or its bypass selected
* pdly_stage.spice, written by the study for each run, holds the unit under study, the TG 2:1
* select, the next stage's input as the load, one stage for each branch of 1, 2, 4 and 8 units
* with that branch selected and one with the bypass selected at every tap capacitance, their
* operating points and the .meas lines. Each stage has its own driver, two inverters as the
* previous stage ends, so every stage loads only its own driver. Every delay runs from A to the
* stage output at half the supply. The times of A's drive and the run's maximum step are
* parameters of pdly_stage.spice as well, because the study takes its measure and stop times
* from the same values.
.include corner.spice
.include devices.spice
.include pdly_stage.spice

Vdd vdd 0 {vdd}
Va a 0 pwl(0 0 {t_rise} 0 {t_rise + t_ramp} {vdd} {t_fall} {vdd} {t_fall + t_ramp} 0)

* the run ends on the step grid of the drive's last point
.tran 1p {t_stop} 0 {t_max_step}
.end
