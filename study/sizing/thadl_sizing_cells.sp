* THADL sizing study cells

* Input inverter, four rail-tied TGs, output inverter
.subckt thadl_tgdly4_1 A X VDD VSS
+ wn0=0.15u wp0=0.97u wnt=0.15u wpt=0.15u lt=0.13u wn1=0.5u wp1=0.5u
XN0 n0 A VSS VSS sg13_lv_nmos w={wn0} l=0.13u ng=1 m=1
XP0 n0 A VDD VDD sg13_lv_pmos w={wp0} l=0.13u ng=1 m=1
XTN1 n0 VDD n1 VSS sg13_lv_nmos w={wnt} l={lt} ng=1 m=1
XTP1 n0 VSS n1 VDD sg13_lv_pmos w={wpt} l={lt} ng=1 m=1
XTN2 n1 VDD n2 VSS sg13_lv_nmos w={wnt} l={lt} ng=1 m=1
XTP2 n1 VSS n2 VDD sg13_lv_pmos w={wpt} l={lt} ng=1 m=1
XTN3 n2 VDD n3 VSS sg13_lv_nmos w={wnt} l={lt} ng=1 m=1
XTP3 n2 VSS n3 VDD sg13_lv_pmos w={wpt} l={lt} ng=1 m=1
XTN4 n3 VDD n4 VSS sg13_lv_nmos w={wnt} l={lt} ng=1 m=1
XTP4 n3 VSS n4 VDD sg13_lv_pmos w={wpt} l={lt} ng=1 m=1
XN1 X n4 VSS VSS sg13_lv_nmos w={wn1} l=0.13u ng=1 m=1
XP1 X n4 VDD VDD sg13_lv_pmos w={wp1} l=0.13u ng=1 m=1
.ends

* Same chain with long-channel TGs
.subckt thadl_hold_1 A X VDD VSS
+ wn0=0.15u wp0=0.3u wnt=0.15u wpt=0.5u lt=0.7u wn1=0.5u wp1=0.97u
XN0 n0 A VSS VSS sg13_lv_nmos w={wn0} l=0.13u ng=1 m=1
XP0 n0 A VDD VDD sg13_lv_pmos w={wp0} l=0.13u ng=1 m=1
XTN1 n0 VDD n1 VSS sg13_lv_nmos w={wnt} l={lt} ng=1 m=1
XTP1 n0 VSS n1 VDD sg13_lv_pmos w={wpt} l={lt} ng=1 m=1
XTN2 n1 VDD n2 VSS sg13_lv_nmos w={wnt} l={lt} ng=1 m=1
XTP2 n1 VSS n2 VDD sg13_lv_pmos w={wpt} l={lt} ng=1 m=1
XTN3 n2 VDD n3 VSS sg13_lv_nmos w={wnt} l={lt} ng=1 m=1
XTP3 n2 VSS n3 VDD sg13_lv_pmos w={wpt} l={lt} ng=1 m=1
XTN4 n3 VDD n4 VSS sg13_lv_nmos w={wnt} l={lt} ng=1 m=1
XTP4 n3 VSS n4 VDD sg13_lv_pmos w={wpt} l={lt} ng=1 m=1
XN1 X n4 VSS VSS sg13_lv_nmos w={wn1} l=0.13u ng=1 m=1
XP1 X n4 VDD VDD sg13_lv_pmos w={wp1} l=0.13u ng=1 m=1
.ends
