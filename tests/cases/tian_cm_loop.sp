* Single-ended loop of ideal parts, broken in a gate line
.param cm_v=1 cm_i=0

vcm_g g_loop g dc 0 ac {cm_v}
icm_g 0 g dc 0 ac {cm_i}
rgate g_loop 0 10k
g1 x 0 g_loop 0 10m
rx x 0 1k
cx x 0 159.155p
g2 0 g x 0 1m
rg g 0 1k
cg g 0 7.9577p

.control
set num_threads=1
ac dec 10 1e3 1e10
wrdata tian_cm_voltage.txt v(g_loop) v(g)
alterparam cm_v = 0
alterparam cm_i = 1
reset
ac dec 10 1e3 1e10
wrdata tian_cm_current.txt vcm_g#branch
.endc
.end
