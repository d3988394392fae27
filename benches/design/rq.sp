resistances of pelif_rq

vsup vdd 0 {vdd}
vag vag 0 {vdd/2}
vd1 r1 vag dc 0
vd2 r2 vag dc 0
vqsel nqsel 0 dc {qsel_level*vdd}
vten nten 0 dc {ten_level*vdd}
.param qsel_level=0 ten_level=0
rqsel nqsel qsel 1k
rten nten ten 1k
xrq vdd 0 r1 r2 vag qsel ten pelif_rq

.control
set num_threads=1

* r1 and r2 step from 10 mV below vag to 10 mV above it.
* Q = 1
dc vd1 -10m 10m 20m vd2 -10m 10m 20m
let r1_q1_ohm = -20m/(i(vd1)[1] - i(vd1)[0])
let r2_q1_ohm = -20m/(i(vd2)[2] - i(vd2)[0])
let idd_q1_na = -i(vsup)[0]*1e9
print r1_q1_ohm r2_q1_ohm idd_q1_na

* Q = 2
alterparam qsel_level=1
reset
dc vd1 -10m 10m 20m vd2 -10m 10m 20m
let r1_q2_ohm = -20m/(i(vd1)[1] - i(vd1)[0])
let r2_q2_ohm = -20m/(i(vd2)[2] - i(vd2)[0])
let idd_q2_na = -i(vsup)[0]*1e9
print r1_q2_ohm r2_q2_ohm idd_q2_na

* ten forces Q = 1
alterparam ten_level=1
reset
dc vd1 -10m 10m 20m vd2 -10m 10m 20m
let r1_ten_ohm = -20m/(i(vd1)[1] - i(vd1)[0])
let r2_ten_ohm = -20m/(i(vd2)[2] - i(vd2)[0])
print r1_ten_ohm r2_ten_ohm
.endc
.end
