* Minimum TG and the restoring inverter of the pass-gate study
* A TG has its gates tied to the rails as the cells tie them (NMOS to VDD, PMOS to VSS). Its output
* node carries the wire capacitance to the rails that the extraction of thadl_tgdly4_1 gives one
* internal TG node (n2: 0.0246 fF to VDD and 0.0226 fF to VSS).
.param c_wire_vdd = 0.0246f
.param c_wire_vss = 0.0226f

.subckt tg in out vdd vss
XMN in vdd out vss sg13_lv_nmos w=0.15u l=0.13u
XMP in vss out vdd sg13_lv_pmos w=0.15u l=0.13u
Cwire_vdd out vdd {c_wire_vdd}
Cwire_vss out vss {c_wire_vss}
.ends tg

* restoring inverter: minimum devices
.subckt inverter in out vdd vss
XMN out in vss vss sg13_lv_nmos w=0.15u l=0.13u
XMP out in vdd vdd sg13_lv_pmos w=0.15u l=0.13u
.ends inverter
