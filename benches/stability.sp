* Pelif loop stability: each buffer opened at xs, the vag buffer at vags

vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
vmid mid 0 {vdd/2}

* mixer output and reference
rmix in mid 2meg
cmix in 0 0.1p
iref vdd iref dc 10u
rref vdd iref 10meg
cref vdd iref 1p

* controls: code 15, so C2 is at its largest
vq qs 0 {qlevel*vdd}
.param qlevel=0
rq qs qsel 1k
vtrim trims 0 {vdd}
rtrim3 trims trim3 1k
rtrim2 trims trim2 1k
rtrim1 trims trim1 1k
rtrim0 trims trim0 1k
vten ten 0 0
vaen aen 0 0

* loads
rlp lp mid 1k
rbp bp mid 1k
rhp hp mid 1k
rntch ntch mid 1k
rap ap mid 1k
cosc osc 0 10f

* The filter, as in pelif_filter, with each sense pin fed from its force pin
* through an inductor that closes the loop at DC only. The test signal comes
* in through a capacitor that is a short at AC.
xbias vdd 0 iref ib3 ib1 ib2 ibt iba vag vags pelif_bias
x3 vdd 0 ib3 ten aen in x3 xs3 n1 bp zt za3 zd pelif_docciii
x1 vdd 0 ib1 aen n1 x1 xs1 in lp zs zd pelif_doccii
x2 vdd 0 ib2 aen y2 x2 xs2 in hp zs zd pelif_doccii2
xaux vdd 0 iba aen zs za3 zd ntch ap pelif_aux
xrq vdd 0 x1 x3 vag qsel ten pelif_rq
xc1 n1c n1c 0 trim3 trim2 trim1 trim0 pelif_cbank
xrl n1 n1c 0 rppd w=2u l=15.0u b=0
xc2 in x2 0 trim3 trim2 trim1 trim0 pelif_cbank
xtp vdd 0 vddd ibt ten zt in osc pelif_testpath
cw1 in 0 20f
cw2 n1 0 20f
cw15 n1c 0 5f
cw3 x1 0 20f
cw4 x2 0 20f
cw5 x3 0 20f
cwell1 x1 0 19.4f
cwell2 x2 0 37.2f
cwell3 x3 0 19.4f
cw6 vag 0 20f
cw7 zt 0 20f

* loop breaks
l3 x3 xs3 1g
c3 t3 xs3 1
v3 t3 0 dc 0 ac 0
l1 x1 xs1 1g
c1 t1 xs1 1
v1 t1 0 dc 0 ac 0
l2 x2 xs2 1g
c2 t2 xs2 1
v2 t2 0 dc 0 ac 0
lg vag vags 1g
cg tg vags 1
vg tg 0 dc 0 ac 0

* DOCCII2's Z- copy returns the C2 current into its own y: open that loop at y
ly2 in y2 1g
cy2 ty2 y2 1
vy2 ty2 0 dc 0 ac 0

* A 1 TOhm shunt on every node lets the operating point converge at Q = 2; it draws under 4 pA.
.option method=gear reltol=1e-4 rshunt=1e12
.nodeset v(in)={vdd/2} v(n1)={vdd/2} v(x1)={vdd/2} v(x2)={vdd/2} v(x3)={vdd/2} v(xs1)={vdd/2} v(xs2)={vdd/2} v(xs3)={vdd/2} v(y2)={vdd/2} v(vag)={vdd/2} v(vags)={vdd/2}
.csparam vddc={vdd}
.control
foreach q 0 1
  * a fresh operating point for each Q setting
  alterparam qlevel=$q
  reset
  foreach loop 3 1 2
    alter v$loop ac = 1
    ac dec 40 1e4 2e9
    let loopgain = -v(x$loop)/v(xs$loop)
    let gain_db = db(loopgain)
    let phase = 180/pi*cph(loopgain)
    meas ac ugf when gain_db=0 fall=1
    meas ac phase_ugf find phase when gain_db=0 fall=1
    let pm = 180 + phase_ugf - 360*floor((phase_ugf + 180)/360)
    echo "phase_margin_deg = $&pm"
    echo "loop_ugf_hz = $&ugf"
    alter v$loop ac = 0
  end
  alter vg ac = 1
  ac dec 40 1e4 2e9
  let loopgain = -v(vag)/v(vags)
  let gain_db = db(loopgain)
  let phase = 180/pi*cph(loopgain)
  meas ac ugf when gain_db=0 fall=1
  meas ac phase_ugf find phase when gain_db=0 fall=1
  let pm = 180 + phase_ugf - 360*floor((phase_ugf + 180)/360)
  echo "phase_margin_deg = $&pm"
  echo "loop_ugf_hz = $&ugf"
  alter vg ac = 0

  * Above twice f0 this loop must stay below unity gain. Nearer the band it is
  * the filter's own C2 path, whose gain passes unity at the resonance.
  alter vy2 ac = 1
  ac dec 40 1e4 2e9
  let zfloop = -v(in)/v(y2)
  let zfgain = db(zfloop)
  let zfphase = 180/pi*cph(zfloop)
  meas ac zf_peak max zfgain from=4e6 to=2e9
  * The margin is the least distance from -180 degrees wherever the gain is at
  * or above unity above 4 MHz, so it also holds if the gain never crosses.
  let zfmargin = 180 + zfphase - 360*floor((zfphase + 180)/360)
  let applies = (zfgain ge 0)*(frequency ge 4e6)
  let zf_pm = vecmin(zfmargin + 1000*(1 - applies))
  if zf_pm gt 180
    let zf_pm = 180
  end
  echo "zf_loop_peak_db = $&zf_peak"
  echo "zf_loop_pm_deg = $&zf_pm"
  alter vy2 ac = 0
end
.endc
.end
