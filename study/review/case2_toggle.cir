* dfrbp_1 toggle limit with source clocks

.include corner.spice
.include sg13g2_stdcell.spice

Vdd vdd 0 {vdd}
Vss vss 0 0

* Reset the flops
Vr rst 0 pwl(0 0 200p 0 220p {vdd})

* Shape each clock with buf_1 and divide it with one toggle flop
Vc400 src400 0 pulse(0 {vdd} 500p 10p 10p 190p 400p)
XB400 clk400 src400 vdd vss sg13g2_buf_1
XF400 q400 qn400 clk400 qn400 rst vdd vss sg13g2_dfrbp_1

Vc350 src350 0 pulse(0 {vdd} 500p 10p 10p 165p 350p)
XB350 clk350 src350 vdd vss sg13g2_buf_1
XF350 q350 qn350 clk350 qn350 rst vdd vss sg13g2_dfrbp_1

Vc300 src300 0 pulse(0 {vdd} 500p 10p 10p 140p 300p)
XB300 clk300 src300 vdd vss sg13g2_buf_1
XF300 q300 qn300 clk300 qn300 rst vdd vss sg13g2_dfrbp_1

Vc275 src275 0 pulse(0 {vdd} 500p 10p 10p 127.5p 275p)
XB275 clk275 src275 vdd vss sg13g2_buf_1
XF275 q275 qn275 clk275 qn275 rst vdd vss sg13g2_dfrbp_1

Vc250 src250 0 pulse(0 {vdd} 500p 10p 10p 115p 250p)
XB250 clk250 src250 vdd vss sg13g2_buf_1
XF250 q250 qn250 clk250 qn250 rst vdd vss sg13g2_dfrbp_1

Vc225 src225 0 pulse(0 {vdd} 500p 10p 10p 102.5p 225p)
XB225 clk225 src225 vdd vss sg13g2_buf_1
XF225 q225 qn225 clk225 qn225 rst vdd vss sg13g2_dfrbp_1

Vc200 src200 0 pulse(0 {vdd} 500p 10p 10p 90p 200p)
XB200 clk200 src200 vdd vss sg13g2_buf_1
XF200 q200 qn200 clk200 qn200 rst vdd vss sg13g2_dfrbp_1

Vc190 src190 0 pulse(0 {vdd} 500p 10p 10p 85p 190p)
XB190 clk190 src190 vdd vss sg13g2_buf_1
XF190 q190 qn190 clk190 qn190 rst vdd vss sg13g2_dfrbp_1

Vc180 src180 0 pulse(0 {vdd} 500p 10p 10p 80p 180p)
XB180 clk180 src180 vdd vss sg13g2_buf_1
XF180 q180 qn180 clk180 qn180 rst vdd vss sg13g2_dfrbp_1

Vc170 src170 0 pulse(0 {vdd} 500p 10p 10p 75p 170p)
XB170 clk170 src170 vdd vss sg13g2_buf_1
XF170 q170 qn170 clk170 qn170 rst vdd vss sg13g2_dfrbp_1

Vc150 src150 0 pulse(0 {vdd} 500p 10p 10p 65p 150p)
XB150 clk150 src150 vdd vss sg13g2_buf_1
XF150 q150 qn150 clk150 qn150 rst vdd vss sg13g2_dfrbp_1

Vc130 src130 0 pulse(0 {vdd} 500p 10p 10p 55p 130p)
XB130 clk130 src130 vdd vss sg13g2_buf_1
XF130 q130 qn130 clk130 qn130 rst vdd vss sg13g2_dfrbp_1

Vc110 src110 0 pulse(0 {vdd} 500p 10p 10p 45p 110p)
XB110 clk110 src110 vdd vss sg13g2_buf_1
XF110 q110 qn110 clk110 qn110 rst vdd vss sg13g2_dfrbp_1

Vc90 src90 0 pulse(0 {vdd} 500p 10p 10p 35p 90p)
XB90 clk90 src90 vdd vss sg13g2_buf_1
XF90 q90 qn90 clk90 qn90 rst vdd vss sg13g2_dfrbp_1

.control
set num_threads=1
tran 1p 10n 0 1p
wrdata toggle.dat v(clk400) v(q400) v(clk350) v(q350) v(clk300) v(q300) v(clk275) v(q275) v(clk250) v(q250) v(clk225) v(q225) v(clk200) v(q200) v(clk190) v(q190) v(clk180) v(q180) v(clk170) v(q170) v(clk150) v(q150) v(clk130) v(q130) v(clk110) v(q110) v(clk90) v(q90)
.endc

.end
