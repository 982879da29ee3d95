* Differential shunt-feedback loop of ideal parts
.param loop_v=1 loop_i=0 div_y=0

.subckt half x sign=1
vloop_x b x dc 0 ac {sign*loop_v}
iloop_x 0 x dc 0 ac {sign*loop_i}
rin b 0 1k
cin b 0 1p
gm yc 0 b 0 50m
vcol_x y yc dc 0
idiv_x 0 y dc 0 ac {sign*div_y}
rl y 0 1k
cl y 0 2p
rf y x 2k
rx x 0 1k
.ends

xp xp half sign=1
xn xn half sign=-1

.control
set num_threads=1
ac dec 10 1e6 1e11
wrdata tian_voltage.txt v(xp.b) v(xn.b) v(xp) v(xn)
alterparam loop_v = 0
alterparam loop_i = 1
reset
ac dec 10 1e6 1e11
wrdata tian_current.txt v.xp.vloop_x#branch v.xn.vloop_x#branch
alterparam loop_i = 0
alterparam div_y = 1
reset
ac dec 10 1e6 2e6
wrdata tian_divider_y.txt v(xp) v(xn) v(xp.y) v(xn.y) v.xp.vcol_x#branch v.xn.vcol_x#branch
alterparam div_y = 0
alterparam loop_i = 1
reset
ac dec 10 1e6 2e6
wrdata tian_divider_x.txt v(xp) v(xn) v(xp.y) v(xn.y) v.xp.vcol_x#branch v.xn.vcol_x#branch
.endc
.end
