* Collector-emitter voltage of every npn13G2, named vce_DEVICE
bvce_replica1 vce_replica1 0 v=v(xdut.xcore.xfront.vb1) - v(xdut.xcore.xfront.xbias.r1)
bvce_replica2 vce_replica2 0 v=v(xdut.xcore.xfront.xbias.mid) - v(xdut.xcore.xfront.xbias.r2)
bvce_q1 vce_q1 0 v=v(xdut.xcore.xfront.tailp) - v(xdut.xcore.xfront.xrf.e1)
bvce_q2 vce_q2 0 v=v(xdut.xcore.xfront.xrf.rf) - v(xdut.xcore.xfront.xrf.e2)
bvce_q3 vce_q3 0 v=v(xdut.xcore.xfront.xrf.cascode) - v(xdut.xcore.xfront.xrf.e3)
bvce_q4 vce_q4 0 v=v(xdut.xcore.xfront.tailn) - v(xdut.xcore.xfront.xrf.cascode)
bvce_qa vce_qa 0 v=v(xdut.xcore.xp) - v(xdut.xcore.xfront.tailp)
bvce_qb vce_qb 0 v=v(xdut.xcore.xn) - v(xdut.xcore.xfront.tailp)
bvce_qc vce_qc 0 v=v(xdut.xcore.xn) - v(xdut.xcore.xfront.tailn)
bvce_qd vce_qd 0 v=v(xdut.xcore.xp) - v(xdut.xcore.xfront.tailn)
bvce_follower_p vce_follower_p 0 v=v(vdd) - v(xdut.xcore.xfront.xlo.ep)
bvce_follower_n vce_follower_n 0 v=v(vdd) - v(xdut.xcore.xfront.xlo.en)
* Q5 and Q6 each stand for their two units (Q5A and Q5B, Q6A and Q6B), which share all three nodes
bvce_q5 vce_q5 0 v=v(xdut.xcore.xif.yp) - v(xdut.xcore.xif.emitter)
bvce_q6 vce_q6 0 v=v(xdut.xcore.xif.yn) - v(xdut.xcore.xif.emitter)
bvce_q7 vce_q7 0 v=v(vdd) - v(ifp)
bvce_q8 vce_q8 0 v=v(vdd) - v(ifn)

* X clamps of if_tia by side and unit (QCP1, QCP2, QCN1, QCN2)
bvce_clamp_p1 vce_clamp_p1 0 v=v(vdd) - v(xdut.xcore.xp)
bvce_clamp_p2 vce_clamp_p2 0 v=v(vdd) - v(xdut.xcore.xp)
bvce_clamp_n1 vce_clamp_n1 0 v=v(vdd) - v(xdut.xcore.xn)
bvce_clamp_n2 vce_clamp_n2 0 v=v(vdd) - v(xdut.xcore.xn)
