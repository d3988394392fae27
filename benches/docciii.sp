* Pelif DOCCIII alone: bp copy over the in-phase y current at 2 MHz, R2 of 20 and 40 kOhm

vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}

* R2 = 20 kOhm: one rppd unit of the filter
iref20 vdd ib20 dc 10u
rref20 vdd ib20 10meg
cref20 vdd ib20 1p
vy20 ys20 0 dc {vdd/2} ac 1
vpy20 ys20 y20 0
xr20 x20 mid 0 rppd w=1u l=77.6u b=0
vpzc20 zc20 zco20 0
rzc20 zco20 mid 1k
vpbp20 bp20 bpo20 0
rbp20 bpo20 mid 1k
rzt20 zt20 mid 1k
rten20 ten20 0 1k
* za steered to the dump, held at mid-supply
vzd20 zd20 mid 0
rza20 za20 mid 1k
xd20 vdd 0 ib20 ten20 0 y20 x20 x20 zc20 bp20 zt20 za20 zd20 pelif_docciii
* follower well junction on x, which the extraction lacks
cwell20 x20 0 19.4f

* R2 = 40 kOhm: two units in series
iref40 vdd ib40 dc 10u
rref40 vdd ib40 10meg
cref40 vdd ib40 1p
vy40 ys40 0 dc {vdd/2} ac 1
vpy40 ys40 y40 0
xr40a x40 r40 0 rppd w=1u l=77.6u b=0
xr40b r40 mid 0 rppd w=1u l=77.6u b=0
vpzc40 zc40 zco40 0
rzc40 zco40 mid 1k
vpbp40 bp40 bpo40 0
rbp40 bpo40 mid 1k
rzt40 zt40 mid 1k
rten40 ten40 0 1k
* za steered to the dump, held at mid-supply
vzd40 zd40 mid 0
rza40 za40 mid 1k
xd40 vdd 0 ib40 ten40 0 y40 x40 x40 zc40 bp40 zt40 za40 zd40 pelif_docciii
cwell40 x40 0 19.4f

.option method=gear reltol=1e-4
.nodeset v(x20)={vdd/2} v(x40)={vdd/2}
.control
ac lin 3 1.9meg 2.1meg

foreach r 20 40
  * current that y draws from its source, and the bp copy into its load
  let iy = i(vpy$r)
  let ibp = mag(i(vpbp$r))
  let iy_real = real(iy)
  * A failed measure keeps the value that the name held before, so each one
  * starts from -1 and a negative result stops the run.
  let iy_in = -1
  let ibp_out = -1
  meas ac iy_in find iy_real at=2meg
  meas ac ibp_out find ibp at=2meg
  if iy_in le 0
    echo "docciii: no in-phase y current with R2 of $r kOhm"
    quit 1
  end
  if ibp_out le 0
    echo "docciii: no bp current with R2 of $r kOhm"
    quit 1
  end
  let gain = 20*log10(ibp_out/iy_in)
  echo "bp_gain_db = $&gain"
end
.endc
.end
