pass-gate study: R_eq of one minimum TG from its DC current
* R_eq is (V_in - V_out) / I through the TG, with the NMOS and PMOS in parallel, averaged over
* output voltages from the start of the transition to half the supply: V_out from 0 to vdd/2
* with V_in at vdd (output rising), and from vdd to vdd/2 with V_in at 0 (output falling).
.include corner.spice
.include devices.spice
.csparam supply = {vdd}

Vdd vdd 0 {vdd}
Vin in 0 {vdd}
Vout out 0 0
XMN in vdd out 0 sg13_lv_nmos w=0.15u l=0.13u
XMP in 0 out vdd sg13_lv_pmos w=0.15u l=0.13u

.control
let half = supply / 2
let step = supply / 120
dc Vout 0 $&half $&step
let r = (supply - v(out)) / abs(i(vout))
let r_rise = mean(r)
echo "req_dc_rise_ohm = $&r_rise"
alter Vin dc = 0
dc Vout $&supply $&half -$&step
let r = v(out) / abs(i(vout))
let r_fall = mean(r)
echo "req_dc_fall_ohm = $&r_fall"
.endc
.end
