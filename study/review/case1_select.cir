* pdly4 stage 3 select change while A is steady

.include corner.spice
.include cells.spice

.param ta=200p tr=30p tearly=560p tlate=2.6n

Vdd vdd 0 {vdd}
Vss vss 0 0

* Raise A once and hold it
Va a 0 pwl(0 0 {ta} 0 {ta+tr} {vdd})

* Raise S while the branch end is still low, and once after it settled
Vs1 s_early 0 pwl(0 0 {tearly} 0 {tearly+tr} {vdd})
Vs2 s_late 0 pwl(0 0 {tlate} 0 {tlate+tr} {vdd})

* Feed the stage as stage 2 would
XD1 a e1 vdd vss inv
XD2 e1 in_early vdd vss inv
XE in_early s_early x_early vdd vss stage3
XLE x_early le vdd vss inv

* Build the control stage
XD3 a e2 vdd vss inv
XD4 e2 in_late vdd vss inv
XL in_late s_late x_late vdd vss stage3
XLL x_late ll vdd vss inv

* Time both edges on a separate branch copy
Vp p 0 pulse(0 {vdd} {ta} {tr} {tr} 1.5n 4n)
XD5 p e3 vdd vss inv
XD6 e3 ref_in vdd vss inv
XR ref_in ref_out vdd vss chain8
XLR ref_out lr vdd vss inv

.control
set num_threads=1
tran 1p 4n 0 2p
let half = vdd/2
meas tran t_in when v(in_early)=half rise=1
meas tran t_s when v(s_early)=half rise=1
meas tran t_tap when v(xe.tap)=half rise=1
meas tran t_x1 when v(x_early)=half rise=1
meas tran t_fall when v(x_early)=half fall=1
meas tran t_x2 when v(x_early)=half rise=2
meas tran x_min_early min v(x_early) from=700p to=4n
meas tran x_min_late min v(x_late) from=700p to=4n
meas tran r_in_rise when v(ref_in)=half rise=1
meas tran r_out_rise when v(ref_out)=half rise=1
meas tran r_in_fall when v(ref_in)=half fall=1
meas tran r_out_fall when v(ref_out)=half fall=1
let unit_rise = (r_out_rise - r_in_rise)/8
let unit_fall = (r_out_fall - r_in_fall)/8
let unit = (unit_rise + unit_fall)/2
let s_after_edge = t_s - t_in
let branch = t_tap - t_in
let pulse = t_x2 - t_fall
let t0 = t_x1 - t_in
print unit_rise unit_fall unit s_after_edge branch t0 pulse x_min_early x_min_late
wrdata case1.dat v(in_early) v(s_early) v(xe.tap) v(x_early) v(x_late)
.endc

.end
