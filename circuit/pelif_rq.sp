* pelif_rq: switched resistor pair R1 and R2
.subckt pelif_rq vdd vss r1 r2 vag qsel ten

* Q = 2 select, held off by ten
xmp_tinv tenb ten vdd vdd sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; static logic, minimum length
xmn_tinv tenb ten vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; static logic, minimum length
xmp_nand_q q2b qsel vdd vdd sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; static logic
xmp_nand_t q2b tenb vdd vdd sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; static logic
xmn_nand_q q2b qsel nnand vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; series pair, twice the inverter width
xmn_nand_t nnand tenb vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; series pair
xmp_qinv q2 q2b vdd vdd sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; drives the switch gates, about 60 fF
xmn_qinv q2 q2b vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; drives the switch gates

* R1, 20 kOhm fixed plus 20 kOhm switched in at Q = 2
xr1_fixed r1 vag vss rppd w=1u l=77.6u b=0 ; 20 kOhm unit, 1 um wide to keep the open leg small on r1
xr1_switched r1 nr1 vss rppd w=1u l=77.6u b=0 ; same unit
xmn_sw1 nr1 q2 vag vss sg13_hv_nmos w=16u l=0.45u as=5.44p ad=5.44p ps=32.68u pd=32.68u ; Ron adds a quarter of itself to R1 at Q = 2, so about 1% of 20 kOhm is enough
xmp_sw1 nr1 q2b vag vag sg13_hv_pmos w=24u l=0.4u as=8.16p ad=8.16p ps=48.68u pd=48.68u ; well on vag, no body effect; kept small because this leg hangs on r1 at Q = 1

* R2, 20 kOhm plus 20 kOhm shorted at Q = 1
xr2_fixed r2 nr2 vss rppd w=1u l=77.6u b=0 ; same unit
xr2_shorted nr2 vag vss rppd w=1u l=77.6u b=0 ; same unit
xmn_sw2 nr2 q2b vag vss sg13_hv_nmos w=20u l=0.45u as=6.8p ad=6.8p ps=40.68u pd=40.68u ; Ron adds fully to R2 at Q = 1, about 0.6% at ss
xmp_sw2 nr2 q2 vag vag sg13_hv_pmos w=40u l=0.4u as=13.6p ad=13.6p ps=80.68u pd=80.68u ; well on vag

* estimated wire loads
cw_tenb tenb vss 5f
cw_q2b q2b vss 5f
cw_q2 q2 vss 5f
cw_nnand nnand vss 5f
cw_nr1 nr1 vss 5f
cw_nr2 nr2 vss 5f
.ends pelif_rq
