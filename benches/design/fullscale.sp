* Pelif LP THD at Q = 2 at the LP peak against input amplitude, code 7

.include $ROOT/circuit/pelif_filter.sp

vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
vmid mid 0 {vdd/2}

* mixer output: iamp peak at ifreq behind 2 Mohm || 0.1 pF
.param iamp=2.5u ifreq=1.86meg
iin 0 in dc 0 ac 1 sin(0 {iamp} {ifreq})
rmix in mid 2meg
cmix in 0 0.1p

* reference
iref vdd iref dc 10u
rref vdd iref 10meg
cref vdd iref 1p

* controls through 1 kOhm: Q = 2, code 7, test off
vq qs 0 {vdd}
rq qs qsel 1k
vtrim3 trim3s 0 0
vtrim2 trim2s 0 {vdd}
vtrim1 trim1s 0 {vdd}
vtrim0 trim0s 0 {vdd}
rtrim3 trim3s trim3 1k
rtrim2 trim2s trim2 1k
rtrim1 trim1s trim1 1k
rtrim0 trim0s trim0 1k
vten tens 0 0
rten tens ten 1k
vaen aens 0 0
raen aens aen 1k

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

* A 1 TOhm shunt on every node lets the operating point converge at Q = 2.
.option method=gear reltol=1e-4 rshunt=1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* small-signal response around f0
* The input goes in at the LP peak, about 0.94 f0, where x1 carries about
* twice the input and n_in swings within 4% of its own peak. The code is
* not trimmed, so the peak is taken from this sweep at every corner.
ac dec 200 1meg 4meg
let lp_re = real(i(vlp))
let lp_im = imag(i(vlp))
let bp_re = real(i(vbp))
let bp_im = imag(i(vbp))
wrdata fullscale_ac.txt lp_re lp_im bp_re bp_im
let lpmag = mag(i(vlp))
let lp_peak_hz = vecmax(real(frequency)*(lpmag ge vecmax(lpmag)))
print lp_peak_hz
print lp_peak_hz > fullscale_freq.txt
alterparam ifreq=$&lp_peak_hz

* Each amplitude settles for 10 us, then 15 us (over 20 periods) are
* recorded. Plots are cleared first, so a failed run leaves no vector of
* the one before to write. The amplitudes must match AMPLITUDES_UA in
* pelif/post.py.

* 2.5 uA
destroy all
alterparam iamp=2.5u
reset
tran 2n 25u 10u 2n
let lp = i(vlp)
let nin = v(in)
wrdata fullscale_2.5ua.txt lp nin

* 5 uA
destroy all
alterparam iamp=5u
reset
tran 2n 25u 10u 2n
let lp = i(vlp)
let nin = v(in)
wrdata fullscale_5ua.txt lp nin

* 7.5 uA
destroy all
alterparam iamp=7.5u
reset
tran 2n 25u 10u 2n
let lp = i(vlp)
let nin = v(in)
wrdata fullscale_7.5ua.txt lp nin

* 10 uA
destroy all
alterparam iamp=10u
reset
tran 2n 25u 10u 2n
let lp = i(vlp)
let nin = v(in)
wrdata fullscale_10ua.txt lp nin
.endc
.end
