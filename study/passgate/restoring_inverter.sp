pass-gate study: t_buf, the delay of the restoring inverter inside a chain
* A ramp drives a restoring inverter, three minimum TGs, the inverter under test, three more TGs
* and a last inverter, as a chain buffered every three switches would. t_buf is the delay of the
* inverter under test from its input to its output at half the supply, so its input has the
* slope and its output the load that it has in the chain. A second copy sits in a chain buffered
* after every switch, with one TG on each side, to show how t_buf follows the spacing.
.include corner.spice
.include devices.spice
.csparam supply = {vdd}

Vdd vdd 0 {vdd}
Va a 0 pwl(0 0 0.1n 0 0.261n {vdd} 5n {vdd} 5.161n 0)
Xdriver a s0 vdd 0 inverter
Xtg1 s0 s1 vdd 0 tg
Xtg2 s1 s2 vdd 0 tg
Xtg3 s2 in vdd 0 tg
Xbuffer in out vdd 0 inverter
Xtg4 out t1 vdd 0 tg
Xtg5 t1 t2 vdd 0 tg
Xtg6 t2 t3 vdd 0 tg
Xload t3 end vdd 0 inverter
Xdriver_short a p0 vdd 0 inverter
Xtg_short_in p0 short_in vdd 0 tg
Xbuffer_short short_in short_out vdd 0 inverter
Xtg_short_out short_out q1 vdd 0 tg
Xload_short q1 short_end vdd 0 inverter

* the run ends on the step grid of the drive's last point
.tran 1p 10.161n

.control
run
let half = supply / 2
meas tran t_rise trig v(in) val=$&half fall=1 targ v(out) val=$&half rise=1 > /dev/null
meas tran t_fall trig v(in) val=$&half rise=1 targ v(out) val=$&half fall=1 > /dev/null
let rise_ps = t_rise * 1e12
let fall_ps = t_fall * 1e12
echo "tbuf_rise_ps = $&rise_ps"
echo "tbuf_fall_ps = $&fall_ps"
meas tran t_rise trig v(short_in) val=$&half fall=1 targ v(short_out) val=$&half rise=1 > /dev/null
meas tran t_fall trig v(short_in) val=$&half rise=1 targ v(short_out) val=$&half fall=1 > /dev/null
let rise_ps = t_rise * 1e12
let fall_ps = t_fall * 1e12
echo "tbuf_one_tg_rise_ps = $&rise_ps"
echo "tbuf_one_tg_fall_ps = $&fall_ps"
let settled = v(end)[length(time) - 1]
echo "tbuf_end_v = $&settled"
.endc
.end
