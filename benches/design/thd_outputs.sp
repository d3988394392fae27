* Pelif THD at the notch and all-pass outputs against input amplitude, 200 kHz, Q = 1, aen high, code 7

.include $ROOT/circuit/pelif_filter.sp

vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
vmid mid 0 {vdd/2}

* mixer output: iamp peak at 200 kHz behind 2 Mohm || 0.1 pF
.param iamp=2.5u
iin 0 in dc 0 sin(0 {iamp} 200k)
rmix in mid 2meg
cmix in 0 0.1p

* reference
iref vdd iref dc 10u
rref vdd iref 10meg
cref vdd iref 1p

* Q = 1 through 1 kOhm, code 7, test off, aen high
vq qs 0 0
rq qs qsel 1k
vtrim3 trim3s 0 0
vtrim2 trim2s 0 {vdd}
vtrim1 trim1s 0 {vdd}
vtrim0 trim0s 0 {vdd}
rtrim3 trim3s trim3 1k
rtrim2 trim2s trim2 1k
rtrim1 trim1s trim1 1k
rtrim0 trim0s trim0 1k
vten ten 0 0
vaen aen 0 {vdd}

* loads
vlp lp lpo 0
vbp bp bpo 0
vhp hp hpo 0
vntch ntch ntcho 0
vap ap apo 0
rlp lpo mid 1k
rbp bpo mid 1k
rhp hpo mid 1k
rntch ntcho mid 1k
rap apo mid 1k
cosc osc 0 10f

xf vdd 0 vddd iref in lp bp hp ntch ap qsel trim3 trim2 trim1 trim0 ten aen osc pelif_filter

* A 1 TOhm shunt on every node helps the operating point converge.
.option method=gear reltol=1e-4 rshunt=1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Each amplitude settles for 20 us, then 40 us (8 periods) are recorded, as
* in the thd_ntch bench. Plots are cleared first, so a failed run leaves no
* vector of the one before to write. The amplitudes must match
* OUTPUTS_AMPLITUDES_UA in pelif/post.py.

* 2.5 uA
destroy all
alterparam iamp=2.5u
reset
tran 5n 60u 20u 5n
let ntch = i(vntch)
let ap = i(vap)
wrdata thd_outputs_2.5ua.txt ntch ap

* 5 uA
destroy all
alterparam iamp=5u
reset
tran 5n 60u 20u 5n
let ntch = i(vntch)
let ap = i(vap)
wrdata thd_outputs_5ua.txt ntch ap

* 10 uA
destroy all
alterparam iamp=10u
reset
tran 5n 60u 20u 5n
let ntch = i(vntch)
let ap = i(vap)
wrdata thd_outputs_10ua.txt ntch ap

* 15 uA
destroy all
alterparam iamp=15u
reset
tran 5n 60u 20u 5n
let ntch = i(vntch)
let ap = i(vap)
wrdata thd_outputs_15ua.txt ntch ap

* 20 uA
destroy all
alterparam iamp=20u
reset
tran 5n 60u 20u 5n
let ntch = i(vntch)
let ap = i(vap)
wrdata thd_outputs_20ua.txt ntch ap
.endc
.end
