pass-gate study: C of one internal node of a chain of minimum TGs
* Node n2 lies between two minimum TGs, so it carries the drain of one and the source of the
* other, each an NMOS and a PMOS, and the wire of devices.spice. Every node of the chain follows
* one slow ramp from 0 to vdd, so no current flows along the chain and the charge that V2
* delivers is that of n2 alone. C is that charge over the full swing. The same ramp drives the
* input of a restoring inverter, whose charge over the swing is its input capacitance C_in.
.include corner.spice
.include devices.spice
.csparam supply = {vdd}
.csparam c_wire = {c_wire_vdd + c_wire_vss}

Vdd vdd 0 {vdd}
V1 n1 0 pwl(0 0 10n {vdd})
V2 n2 0 pwl(0 0 10n {vdd})
V3 n3 0 pwl(0 0 10n {vdd})
Xtg1 n1 n2 vdd 0 tg
Xtg2 n2 n3 vdd 0 tg
Vin in 0 pwl(0 0 10n {vdd})
Xinverter in out vdd 0 inverter

.control
tran 10p 10n
let charge = -integ(i(v2))
let c_charge = charge[length(charge) - 1] / supply
echo "c_charge_f = $&c_charge"
let charge = -integ(i(vin))
let c_in = charge[length(charge) - 1] / supply
echo "c_in_f = $&c_in"

* the model's own capacitances at n2 and its wire, at five levels: intrinsic, gate overlap and
* junction capacitance of each device
foreach level 0 1 2 3 4
  let volts = $level * supply / 4
  alter V1 dc = $&volts
  alter V2 dc = $&volts
  alter V3 dc = $&volts
  op
  let c_devices = c_wire + @n.xtg1.xmn.nsg13_lv_nmos[css] + @n.xtg1.xmn.nsg13_lv_nmos[cgsol] + @n.xtg1.xmn.nsg13_lv_nmos[cjs]
  let c_devices = c_devices + @n.xtg1.xmp.nsg13_lv_pmos[css] + @n.xtg1.xmp.nsg13_lv_pmos[cgsol] + @n.xtg1.xmp.nsg13_lv_pmos[cjs]
  let c_devices = c_devices + @n.xtg2.xmn.nsg13_lv_nmos[cdd] + @n.xtg2.xmn.nsg13_lv_nmos[cgdol] + @n.xtg2.xmn.nsg13_lv_nmos[cjd]
  let c_devices = c_devices + @n.xtg2.xmp.nsg13_lv_pmos[cdd] + @n.xtg2.xmp.nsg13_lv_pmos[cgdol] + @n.xtg2.xmp.nsg13_lv_pmos[cjd]
  echo "c_op_{$level}_f = $&c_devices"
end
.endc
.end
