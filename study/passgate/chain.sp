pass-gate study: a chain of minimum TGs buffered every m switches
* chain.spice, written by the study for each run, holds one chain, its half period t_fall and
* the .meas lines of its delay: a restoring inverter drives n minimum TGs, with a restoring
* inverter after every m of them and one more as the load. The delay runs from the chain's first
* node to its last, at half the supply, and holds the n/m - 1 inverters inside it.
.include corner.spice
.include devices.spice
.include chain.spice

Vdd vdd 0 {vdd}
Va a 0 pwl(0 0 0.1n 0 0.261n {vdd} {t_fall} {vdd} {t_fall + 161p} 0)

* The run ends on the step grid of the drive's last point. The deck has no control section,
* because the .meas lines of a batch run follow the .tran line alone, and a run command would
* simulate the chain a second time.
.tran 1p {2 * t_fall + 161p} 0 5p
.end
