* 24-unit restoring chain passing 1 ns pulses

.include corner.spice
.include cells.spice

.param tr=30p

Vdd vdd 0 {vdd}
Vss vss 0 0

* Send one 1 ns pulse, then 5 cycles of a 500 MHz clock
Va a 0 pwl(0 0 1n 0 {1n+tr} {vdd} 2n {vdd} {2n+tr} 0
+ 6n 0 {6n+tr} {vdd} 7n {vdd} {7n+tr} 0
+ 8n 0 {8n+tr} {vdd} 9n {vdd} {9n+tr} 0
+ 10n 0 {10n+tr} {vdd} 11n {vdd} {11n+tr} 0
+ 12n 0 {12n+tr} {vdd} 13n {vdd} {13n+tr} 0
+ 14n 0 {14n+tr} {vdd} 15n {vdd} {15n+tr} 0)

* Build the 24-unit line
XD1 a d1 vdd vss inv
XD2 d1 in vdd vss inv
X1 in n8 vdd vss chain8
X2 n8 n16 vdd vss chain8
X3 n16 out vdd vss chain8
XL out load vdd vss inv

.control
set num_threads=1
tran 1p 20n 0 5p
let half = vdd/2
meas tran t_in_rise when v(in)=half rise=1
meas tran t_in_fall when v(in)=half fall=1
meas tran t_out_rise when v(out)=half rise=1
meas tran t_out_fall when v(out)=half fall=1
let delay_rise = t_out_rise - t_in_rise
let delay_fall = t_out_fall - t_in_fall
let width_in = t_in_fall - t_in_rise
let width_out = t_out_fall - t_out_rise
print delay_rise delay_fall width_in width_out
wrdata chain.dat v(in) v(out)
.endc

.end
