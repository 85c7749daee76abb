THADL sizing study sg13g2_dlygate4sd2_1 tt (mos_tt, 1.2 V, 25 C)
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.include ../thadl_sizing_cells.sp
.temp 25
.options method=gear

VDD vdd 0 1.2
VA a 0 pulse(0 1.2 1e-10 9.3e-11 9.3e-11 6e-09 30n)
XDUT x a vdd 0 sg13g2_dlygate4sd2_1
CL x 0 1e-15

.control
set num_threads=1
echo "# sg13g2_dlygate4sd2_1 tt vdd=1.2 temp=25 columns: load tr tf slr slf qr qf" > result.txt
foreach cl 1e-15 1e-14 5e-14
  alter CL $cl
  tran 2p 1.3e-08
  meas tran tr trig v(a) val=0.6 rise=1 targ v(x) val=0.6 rise=1
  meas tran tf trig v(a) val=0.6 fall=1 targ v(x) val=0.6 fall=1
  meas tran slr trig v(x) val=0.24 rise=1 targ v(x) val=0.96 rise=1
  meas tran slf trig v(x) val=0.96 fall=1 targ v(x) val=0.24 fall=1
  meas tran qr integ i(va) from=1e-10 to=6.193e-09
  meas tran qf integ i(va) from=6.193e-09 to=1.3e-08
  echo "$cl $&tr $&tf $&slr $&slf $&qr $&qf" >> result.txt
  destroy all
end
.endc

.end
