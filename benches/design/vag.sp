vag buffer and bias outputs of pelif_bias

* closed loop, vags joined to vag
vsup vdd 0 {vdd}
iref 0 iref 10u
rref iref 0 10meg
cref iref 0 1p
xclosed vdd 0 iref ib3 ib1 ib2 ibt iba vag vag pelif_bias
vla iba 0 0.8
vl3 ib3 0 0.8
vl1 ib1 0 0.8
vl2 ib2 0 0.8
vlt ibt 0 0.8
rload vag nload 20k
vload nload 0 {vdd/2}
cload vag 0 2p
iload vag 0 dc 0 pulse(0 20u 30u 5n 5n 5u 100u)
iz 0 vag dc 0 ac 1

* loop broken at vags
vsupo vddo 0 {vdd}
irefo 0 irefo 10u
rrefo irefo 0 10meg
crefo irefo 0 1p
xopen vddo 0 irefo ib3o ib1o ib2o ibto ibao vago vagso pelif_bias
vlao ibao 0 0.8
vl3o ib3o 0 0.8
vl1o ib1o 0 0.8
vl2o ib2o 0 0.8
vlto ibto 0 0.8
rloado vago nloado 20k
vloado nloado 0 {vdd/2}
cloado vago 0 2p
lbreak vago vagso 1g
cbreak vagso ninject 1
vinject ninject 0 dc 0 ac 1

* 10 us supply ramp, the blocks' bias diodes as loads
vsupr vddr 0 pwl(0 0 10u {vdd})
irefr 0 irefr 10u
rrefr irefr 0 10meg
crefr irefr 0 1p
xramp vddr 0 irefr ib3r ib1r ib2r ibtr ibar vagr vagr pelif_bias
vlar ibar 0 0.8
vm3 ib3r nd3 0
xnd3 nd3 nd3 0 0 sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
vm1 ib1r nd1 0
xnd1 nd1 nd1 0 0 sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
vm2 ib2r nd2 0
xnd2 nd2 nd2 0 0 sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
vmt ibtr ndt 0
xndt ndt ndt 0 0 sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
rloadr vagr nloadr 20k
vloadr nloadr 0 pwl(0 0 10u {vdd/2})
cloadr vagr 0 2p

.option method=gear reltol=1e-4

.control
set num_threads=1

* operating point
op
let vag_v = v(vag)
let vag_err_mv = (v(vag) - v(vdd)/2)*1e3
let idd_ua = -i(vsup)*1e6
let ib3_ua = i(vl3)*1e6
let ib1_ua = i(vl1)*1e6
let ib2_ua = i(vl2)*1e6
let ibt_ua = i(vlt)*1e6
print vag_v vag_err_mv idd_ua ib3_ua ib1_ua ib2_ua ibt_ua

* dc load of 5 uA either way
alter iload dc=5u
op
let vag_source5_mv = (v(vag) - v(vdd)/2)*1e3
print vag_source5_mv
alter iload dc=-5u
op
let vag_sink5_mv = (v(vag) - v(vdd)/2)*1e3
print vag_sink5_mv
alter iload dc=0

* ib3 pulled to vdd
let vpin = v(vdd)
alter vl3 dc=vpin
op
let pulled_ib3_ua = i(vl3)*1e6
let pulled_ib1_ua = i(vl1)*1e6
let pulled_vag_err_mv = (v(vag) - v(vdd)/2)*1e3
print pulled_ib3_ua pulled_ib1_ua pulled_vag_err_mv
alter vl3 dc=0.8

* output current against pin voltage
dc vl3 0.5 1.2 0.01
let ib3_span_pct = (vecmax(i(vl3)) - vecmin(i(vl3)))/mean(i(vl3))*100
print ib3_span_pct

* output impedance and loop gain
ac dec 50 10k 1g
let zmag = mag(v(vag))
let vag_zout_2mhz_ohm = -1
let vag_zout_10mhz_ohm = -1
meas ac vag_zout_2mhz_ohm find zmag at=2meg
meas ac vag_zout_10mhz_ohm find zmag at=10meg
meas ac vag_zout_peak_ohm max zmag
let gain = -v(vago)/v(vagso)
let gmag = mag(gain)
let gphase = 180/pi*cph(gain)
let ugf_hz = -1
let phase_deg = -1000
meas ac ugf_hz when gmag=1 fall=1
meas ac phase_deg find gphase at=ugf_hz
if vag_zout_2mhz_ohm lt 0 | vag_zout_10mhz_ohm lt 0 | ugf_hz lt 0 | phase_deg lt -360
  echo "vag: an impedance or loop-gain measure failed"
  quit 1
end
let vag_pm_deg = 180 + phase_deg
let loop_dc_db = db(gmag[0])
print vag_zout_2mhz_ohm vag_zout_10mhz_ohm vag_pm_deg ugf_hz loop_dc_db

* supply ramp and 20 uA load step
tran 5n 40u
let nlast = length(time) - 1
let ib1_final = i(vm1)[nlast]
let vag_final = v(vagr)[nlast]
let vag_bad = abs(v(vagr) - vag_final) gt 0.01
let ib_bad = abs(i(vm1) - ib1_final) gt 0.01*ib1_final

* Settling counts from the start of the 10 us ramp. Both lines start far from
* their final values, so a run in which either never leaves its band, or has
* not settled by the end, measured nothing and stops here.
if vecmax(vag_bad) = 0 | vecmax(ib_bad) = 0
  echo "vag: the ramp never moved vag or ib1 out of its band"
  quit 1
end
if vag_bad[nlast] = 1 | ib_bad[nlast] = 1
  echo "vag: vag or ib1 still outside its band at the end of the run"
  quit 1
end
let vag_settle_us = vecmax(time*vag_bad)*1e6
let ib_settle_us = vecmax(time*ib_bad)*1e6
if vag_settle_us gt 25 | ib_settle_us gt 25
  echo "vag: settling runs into the load step at 30 us"
  quit 1
end
let ib1_final_ua = ib1_final*1e6
meas tran step_max max v(vag) from=30u to=40u
meas tran step_min min v(vag) from=30u to=40u
let vag_step_mv = (step_max - step_min)*1e3
print vag_settle_us ib_settle_us ib1_final_ua vag_step_mv
.endc
.end
