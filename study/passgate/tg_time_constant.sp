pass-gate study: R_eq of one minimum TG from the time constant of a known capacitor
* A step of 1 ps on the input charges 100 fF through the TG, then discharges it. The capacitor
* is over a hundred times the TG's own output capacitance, so the output node is a plain RC and the
* 50 % point comes at ln(2) R C. The TG's own output capacitance is left out of C.
.include corner.spice
.include devices.spice
.param c_load = 100f
.csparam supply = {vdd}
.csparam c_load = {c_load}

Vdd vdd 0 {vdd}
Vin in 0 pwl(0 0 1n 0 1.001n {vdd} 21n {vdd} 21.001n 0)
XMN in vdd out 0 sg13_lv_nmos w=0.15u l=0.13u
XMP in 0 out vdd sg13_lv_pmos w=0.15u l=0.13u
Cload out 0 {c_load}

* 20 ns is above ten time constants at every corner, and the run ends on the step grid of the
* drive's last point, as every transient deck of the project does
.tran 1p 41.001n

.control
run
let half = supply / 2
meas tran t_rise trig v(in) val=$&half rise=1 targ v(out) val=$&half rise=1 > /dev/null
meas tran t_fall trig v(in) val=$&half fall=1 targ v(out) val=$&half fall=1 > /dev/null
let r_rise = t_rise / (ln(2) * c_load)
let r_fall = t_fall / (ln(2) * c_load)
echo "req_tau_rise_ohm = $&r_rise"
echo "req_tau_fall_ohm = $&r_fall"
let settled = v(out)[length(time) - 1]
echo "tau_end_v = $&settled"
.endc
.end
