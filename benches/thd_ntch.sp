* Pelif THD at the notch and all-pass outputs, aen high, 10 uA peak at 200 kHz, Q = 1

.include $ROOT/circuit/pelif_filter.sp

vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
vmid mid 0 {vdd/2}

* mixer output: 10 uA peak at 200 kHz behind 2 Mohm || 0.1 pF
iin 0 in dc 0 sin(0 10u 200k)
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

* A 1 TOhm shunt on every node lets the operating point converge at Q = 2; it draws under 4 pA.
.option method=gear reltol=1e-4 rshunt=1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

tran 5n 60u 20u 5n
let ntch = i(vntch)
let ap = i(vap)
wrdata thd_ntch.txt ntch ap
.endc
.end
