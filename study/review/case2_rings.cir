* Delay-cell rings clocking one dfrbp_1 divider each

.include corner.spice
.include sg13g2_stdcell.spice
.include cells.spice

Vdd vdd 0 {vdd}
Vss vss 0 0

* Reset the flops, then enable the rings
Vr rst 0 pwl(0 0 200p 0 220p {vdd})
Ve en 0 pwl(0 0 400p 0 420p {vdd})

* Close the tgdly4_1 ring
XN4 ring4 en fb4 vdd vss sg13g2_nand2_1
XC4 ring4 fb4 vdd vss tgdly4
XF4 q4 qn4 fb4 qn4 rst vdd vss sg13g2_dfrbp_1

* Close the tgdly2_1 ring
XN2 ring2 en fb2 vdd vss sg13g2_nand2_1
XC2 ring2 fb2 vdd vss tgdly2
XF2 q2 qn2 fb2 qn2 rst vdd vss sg13g2_dfrbp_1

* Close the shortest ring with two inv_1
XN0 ring0 en fb0 vdd vss sg13g2_nand2_1
XI1 m0 ring0 vdd vss sg13g2_inv_1
XI2 fb0 m0 vdd vss sg13g2_inv_1
XF0 q0 qn0 fb0 qn0 rst vdd vss sg13g2_dfrbp_1

.control
set num_threads=1
tran 1p 32n 0 2p
wrdata rings.dat v(fb4) v(q4) v(fb2) v(q2) v(fb0) v(q0)
.endc

.end
