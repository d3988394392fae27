* Pelif LP output current noise at Q = 1, code 7

.include $ROOT/circuit/pelif_filter.sp

vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
vmid mid 0 {vdd/2}

* mixer output, ac 1 so that inoise is referred to the input current
iin 0 in dc 0 ac 1
rmix in mid 2meg
cmix in 0 0.1p

* reference
iref vdd iref dc 10u
rref vdd iref 10meg
cref vdd iref 1p

* controls through 1 kOhm: Q = 1, code 7, test off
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
vten tens 0 0
rten tens ten 1k
vaen aens 0 0
raen aens aen 1k

* loads
* LP sees 1 kOhm to mid-supply as a noiseless conductance, so only the
* filter's own noise reaches the sensed current. hlp turns that current
* into a voltage at 1 V/A for .noise to read.
vlp lp lpo 0
glp lpo mid lpo mid 1m
hlp nlp 0 vlp 1
vbp bp bpo 0
vhp hp hpo 0
vntch ntch ntcho 0
vap ap apo 0
rbp bpo mid 1k
rhp hpo mid 1k
rntch ntcho mid 1k
rap apo mid 1k
cosc osc 0 10f

xf vdd 0 vddd iref in lp bp hp ntch ap qsel trim3 trim2 trim1 trim0 ten aen osc pelif_filter

* rppd reference: one 20 kOhm unit as in pelif_rq, and the absolute temperature
ichk 0 nchk dc 0 ac 1
xchk nchk 0 0 rppd w=1u l=77.6u b=0
btk ntk 0 v=temper+273.15
rtk ntk 0 1

* KLU gives wrong .noise results, so this deck uses Sparse.
.option method=gear reltol=1e-4 rshunt=1e12 sparse

.control
set num_threads=1

* operating point
op
let lp_dc_na = i(vlp)*1e9
print lp_dc_na
let tk = v(ntk)
set tk_value = "$&tk"

* rppd check: its density against 4kTR of its own AC impedance
ac lin 1 200k 200k
let rchk = mag(v(nchk))
set rchk_value = "$&rchk"
noise v(nchk) ichk lin 1 200k 200k
setplot noise1
let rppd_noise_ratio = onoise_spectrum/sqrt(4*1.380649e-23*$tk_value*$rchk_value)
print rppd_noise_ratio
* A noiseless rppd would leave every figure below too low, so the run is voided.
let rppd_ok = (rppd_noise_ratio gt 0.9) and (rppd_noise_ratio lt 1.1)
if rppd_ok eq 0
  echo "Error: rppd gives $&rppd_noise_ratio of its 4kTR noise in .noise"
end

* density and contributors at 200 kHz and 2 MHz
* Every run starts from an empty set of plots, so noise1 is its own and a
* failed run leaves no vector of the one before to print.
destroy all
noise v(nlp) iin lin 1 200k 200k 1
setplot noise1
let lp_noise_200k_pa = onoise_spectrum*1e12
let lp_inoise_200k_pa = inoise_spectrum*1e12
print lp_noise_200k_pa lp_inoise_200k_pa
print all > noise_200k.txt

destroy all
noise v(nlp) iin lin 1 2meg 2meg 1
setplot noise1
let lp_noise_2mhz_pa = onoise_spectrum*1e12
let lp_inoise_2mhz_pa = inoise_spectrum*1e12
print lp_noise_2mhz_pa lp_inoise_2mhz_pa
print all > noise_2mhz.txt

* integrated from 10 kHz to 4 MHz, twice the band edge
destroy all
noise v(nlp) iin dec 50 10k 4meg
setplot noise2
let lp_noise_4mhz_na = onoise_total*1e9
print lp_noise_4mhz_na

* integrated from 10 kHz to 10 MHz
destroy all
noise v(nlp) iin dec 50 10k 10meg
setplot noise2
let lp_noise_na = onoise_total*1e9
print lp_noise_na
.endc
.end
