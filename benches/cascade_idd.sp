* Pelif cascade supply current, Q = 1, test paths off, aen low

.include $ROOT/circuit/pelif_filter.sp
.include $ROOT/circuit/pelif_filter4.sp

vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
vmid mid 0 {vdd/2}

* mixer output, no signal
rmix in mid 2meg
cmix in 0 0.1p

* references, from their own source so that vdd carries the filter alone
vref vref 0 {vdd}
irefa vref irefa dc 10u
rrefa vref irefa 10meg
crefa vref irefa 1p
irefb vref irefb dc 10u
rrefb vref irefb 10meg
crefb vref irefb 1p

* Q = 1, code 7 in both sections, test off
vqa qsela 0 0
vqb qselb 0 0
vtrim3 trim3s 0 0
vtrim2 trim2s 0 {vdd}
vtrim1 trim1s 0 {vdd}
vtrim0 trim0s 0 {vdd}
rtrima3 trim3s trima3 1k
rtrima2 trim2s trima2 1k
rtrima1 trim1s trima1 1k
rtrima0 trim0s trima0 1k
rtrimb3 trim3s trimb3 1k
rtrimb2 trim2s trimb2 1k
rtrimb1 trim1s trimb1 1k
rtrimb0 trim0s trimb0 1k
vtena tena 0 0
vtenb tenb 0 0

* loads
vlpa lpa lpao 0
vhpa hpa hpao 0
vlpb lpb lpbo 0
vbpb bpb bpbo 0
vhpb hpb hpbo 0
rlpa lpao mid 1k
rhpa hpao mid 1k
rlpb lpbo mid 1k
rbpb bpbo mid 1k
rhpb hpbo mid 1k
cosca osca 0 10f
coscb oscb 0 10f

xf vdd 0 vddd irefa irefb in lpa hpa lpb bpb hpb qsela qselb trima3 trima2 trima1 trima0
+ trimb3 trimb2 trimb1 trimb0 tena tenb osca oscb pelif_filter4

* A 1 TOhm shunt on every node lets the operating point converge at Q = 2; it draws under 4 pA.
.option method=gear reltol=1e-4 rshunt=1e12

.control
tran 10n 30u
meas tran ivdd avg i(vdd) from=20u to=30u
meas tran ivddd avg i(vddd) from=20u to=30u
let idd = -(ivdd + ivddd)*1e6
echo "idd_ua = $&idd"
.endc
.end
