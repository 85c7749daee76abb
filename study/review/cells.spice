* Review cells

* Give devices the kit's diffusion geometry
.subckt nch d g s b w=0.15u l=0.13u
XM d g s b sg13_lv_nmos w={w} l={l} ng=1 ad={w*0.34e-6} as={w*0.34e-6} pd={2*(w+0.34e-6)} ps={2*(w+0.34e-6)} m=1
.ends

.subckt pch d g s b w=0.15u l=0.13u
XM d g s b sg13_lv_pmos w={w} l={l} ng=1 ad={w*0.34e-6} as={w*0.34e-6} pd={2*(w+0.34e-6)} ps={2*(w+0.34e-6)} m=1
.ends

* Inverter and rail-tied TG
.subckt inv a y vdd vss wn=0.15u wp=0.3u
XN y a vss vss nch w={wn}
XP y a vdd vdd pch w={wp}
.ends

.subckt tg a b vdd vss
XN a vdd b vss nch
XP a vss b vdd pch
.ends

* Unit element of pdly4
.subckt unit a y vdd vss
X1 a n1 vdd vss inv
X2 n1 n2 vdd vss tg
X3 n2 y vdd vss inv
.ends

.subckt chain8 a y vdd vss
X1 a n1 vdd vss unit
X2 n1 n2 vdd vss unit
X3 n2 n3 vdd vss unit
X4 n3 n4 vdd vss unit
X5 n4 n5 vdd vss unit
X6 n5 n6 vdd vss unit
X7 n6 n7 vdd vss unit
X8 n7 y vdd vss unit
.ends

* TG 2:1 select, passing a0 while s is low
.subckt select a0 a1 s y vdd vss
X0 s sb vdd vss inv
XN0 a0 sb y vss nch
XP0 a0 s y vdd pch
XN1 a1 s y vss nch
XP1 a1 sb y vdd pch
.ends

* pdly4 stage 3
.subckt stage3 a s y vdd vss
XB a tap vdd vss chain8
XS a tap s m vdd vss select
X1 m m1 vdd vss inv
X2 m1 y vdd vss inv
.ends

* Short delay cells
.subckt tgdly2 a x vdd vss
XI a n0 vdd vss inv wn=0.15u wp=0.97u
XT1 n0 n1 vdd vss tg
XT2 n1 n2 vdd vss tg
XO n2 x vdd vss inv wn=0.5u wp=0.5u
.ends

.subckt tgdly4 a x vdd vss
XI a n0 vdd vss inv wn=0.15u wp=0.97u
XT1 n0 n1 vdd vss tg
XT2 n1 n2 vdd vss tg
XT3 n2 n3 vdd vss tg
XT4 n3 n4 vdd vss tg
XO n4 x vdd vss inv wn=0.5u wp=0.5u
.ends
