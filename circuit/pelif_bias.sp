* pelif_bias: 10 uA bias outputs and the vag buffer
.subckt pelif_bias vdd vss iref ib3 ib1 ib2 ibt iba vag vags

* reference sink
xmn_refc iref iref nbn vss sg13_hv_nmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u ; cascode diode, wide so nbn keeps its headroom
xmn_ref nbn nbn vss vss sg13_hv_nmos w=10u l=1u ng=5 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; 2 um fingers shared by every nbn copy

* pmos reference at 6 uA
xmn_copy ncopy nbn vss vss sg13_hv_nmos w=6u l=1u ng=3 as=2.04p ad=2.04p ps=12.68u pd=12.68u ; 3 fingers, 6 uA
xmn_copyc vbpc iref ncopy vss sg13_hv_nmos w=12u l=1u as=4.08p ad=4.08p ps=24.68u pd=24.68u ; holds ncopy at the diode's drain voltage
xmp_ref vbp vbp vdd vdd sg13_hv_pmos w=9.6u l=2u ng=3 as=3.264p ad=3.264p ps=19.88u pd=19.88u ; 3.2 um fingers, long for matching
xmp_refc vbpc vbpc vbp vbp sg13_hv_pmos w=9.6u l=1u ng=3 as=3.264p ad=3.264p ps=19.88u pd=19.88u ; stacked diode sets the cascode gates

* cascoded 10 uA outputs
* With the stacked reference every output device sits at the diode's own Vsd,
* so the copies match without a separate cascode bias branch.
xmp_o3 no3 vbp vdd vdd sg13_hv_pmos w=16u l=2u ng=5 as=5.44p ad=5.44p ps=32.68u pd=32.68u ; 5 of the reference fingers
xmp_c3 ib3 vbpc no3 no3 sg13_hv_pmos w=16u l=1u ng=5 as=5.44p ad=5.44p ps=32.68u pd=32.68u ; cascode, keeps 1% over 0.5 to 1.2 V
xmp_o1 no1 vbp vdd vdd sg13_hv_pmos w=16u l=2u ng=5 as=5.44p ad=5.44p ps=32.68u pd=32.68u ; 5 of the reference fingers
xmp_c1 ib1 vbpc no1 no1 sg13_hv_pmos w=16u l=1u ng=5 as=5.44p ad=5.44p ps=32.68u pd=32.68u ; cascode
xmp_o2 no2 vbp vdd vdd sg13_hv_pmos w=16u l=2u ng=5 as=5.44p ad=5.44p ps=32.68u pd=32.68u ; 5 of the reference fingers
xmp_c2 ib2 vbpc no2 no2 sg13_hv_pmos w=16u l=1u ng=5 as=5.44p ad=5.44p ps=32.68u pd=32.68u ; cascode
xmp_ot not vbp vdd vdd sg13_hv_pmos w=16u l=2u ng=5 as=5.44p ad=5.44p ps=32.68u pd=32.68u ; 5 of the reference fingers
xmp_ct ibt vbpc not not sg13_hv_pmos w=16u l=1u ng=5 as=5.44p ad=5.44p ps=32.68u pd=32.68u ; cascode
xmp_oa noa vbp vdd vdd sg13_hv_pmos w=16u l=2u ng=5 as=5.44p ad=5.44p ps=32.68u pd=32.68u ; 5 of the reference fingers
xmp_ca iba vbpc noa noa sg13_hv_pmos w=16u l=1u ng=5 as=5.44p ad=5.44p ps=32.68u pd=32.68u ; cascode

* vdd/2 divider
xr_top vdd vmid vss rppd w=1u l=95.5u b=9 ; 250 kOhm, 6.6 uA through the pair at 3.3 V
xr_bot vmid vss vss rppd w=1u l=95.5u b=9 ; same drawing as the top half

* error amplifier
xmn_tail ntail nbn vss vss sg13_hv_nmos w=12u l=1u ng=6 as=4.08p ad=4.08p ps=24.68u pd=24.68u ; 6 fingers, 12 uA
xmn_inp nd vmid ntail vss sg13_hv_nmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u ; near weak inversion for gm
xmn_inn ntop vags ntail vss sg13_hv_nmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u ; matches xmn_inp
xmp_ld nd nd vdd vdd sg13_hv_pmos w=6u l=1u as=2.04p ad=2.04p ps=12.68u pd=12.68u ; 1 um keeps the mirror pole well above the crossover
xmp_lm ntop nd vdd vdd sg13_hv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; 4/3 of the diode, also supplies the 2 uA battery current

* class-ab battery
* The mirror's extra third feeds the battery, and xmn_bat_snk takes it out of nbot.
* Both come from the nbn fingers, so their difference stays small and the
* buffer offset with it.
xmn_bat ntop ntop nbat vss sg13_hv_nmos w=3.33u l=0.5u as=1.132p ad=1.132p ps=7.34u pd=7.34u ; 1/30 of xmn_fol
xmp_bat nbot nbot nbat nbat sg13_hv_pmos w=5u l=0.4u as=1.7p ad=1.7p ps=10.68u pd=10.68u ; 1/30 of xmp_fol, well on its source like xmp_fol
xmn_bat_snk nbot nbn vss vss sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; one nbn finger, 2 uA, about 50 uA in the followers
xc_bat ntop nbot cap_cmim w=20u l=20u ; 0.6 pF, carries the ntop signal to nbot at high frequency

* dominant pole with lead zero
xr_lead ntop nlead vss rppd w=1u l=46.4u b=0 ; 12 kOhm, lead zero near 70 MHz
xc_top nlead vss cap_cmim w=11u l=11u ; 0.18 pF

* complementary followers
xmn_fol vdd ntop vag vss sg13_hv_nmos w=100u l=0.5u as=34p ad=34p ps=200.68u pd=200.68u ; about 1 mS at 50 uA
xmp_fol vss nbot vag vag sg13_hv_pmos w=150u l=0.4u as=51p ad=51p ps=300.68u pd=300.68u ; well on vag, about 0.7 mS

* estimated wire loads
cw_nbn nbn vss 5f
cw_ncopy ncopy vss 5f
cw_vbp vbp vss 5f
cw_vbpc vbpc vss 5f
cw_no3 no3 vss 5f
cw_no1 no1 vss 5f
cw_no2 no2 vss 5f
cw_not not vss 5f
cw_noa noa vss 5f
cw_vmid vmid vss 5f
cw_ntail ntail vss 5f
cw_nd nd vss 5f
cw_ntop ntop vss 5f
cw_nbot nbot vss 5f
cw_nbat nbat vss 5f
cw_nlead nlead vss 5f
.ends pelif_bias
