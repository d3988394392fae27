* pelif_cbank: trimmed filter capacitor in two matched halves (C1 joins them, C2 splits them)
.subckt pelif_cbank ca cb vss trim3 trim2 trim1 trim0

* Fixed parts are 1.49 pF each. With the node capacitance that the conveyors
* add (about 0.3 pF on n_in and x2), typical trims to code 6 or 7.
* half a
XCA0 ca vss cap_cmim w=31.4u l=31.4u
XCA1 ca a0 cap_cmim w=6.75u l=6.75u        ; 0.07 pF, one step of 3.3% on the whole capacitor
XCA2 ca a1 cap_cmim w=9.57u l=9.57u        ; 0.14 pF
XCA3 ca a2 cap_cmim w=13.56u l=13.56u      ; 0.28 pF
XCA4 ca a3 cap_cmim w=19.2u l=19.2u      ; 0.56 pF
XSA0 a0 trim0 vss vss sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u     ; about 0.5 kOhm on, loss far under 0.1% of 1/R2
XSA1 a1 trim1 vss vss sg13_hv_nmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
XSA2 a2 trim2 vss vss sg13_hv_nmos w=16u l=0.5u ng=2 as=5.44p ad=3.04p ps=33.4u pd=16.8u
XSA3 a3 trim3 vss vss sg13_hv_nmos w=32u l=0.5u ng=4 as=8.48p ad=6.08p ps=50.1u pd=33.5u

* half b
XCB0 cb vss cap_cmim w=31.4u l=31.4u
XCB1 cb b0 cap_cmim w=6.75u l=6.75u
XCB2 cb b1 cap_cmim w=9.57u l=9.57u
XCB3 cb b2 cap_cmim w=13.56u l=13.56u
XCB4 cb b3 cap_cmim w=19.2u l=19.2u
XSB0 b0 trim0 vss vss sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XSB1 b1 trim1 vss vss sg13_hv_nmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
XSB2 b2 trim2 vss vss sg13_hv_nmos w=16u l=0.5u ng=2 as=5.44p ad=3.04p ps=33.4u pd=16.8u
XSB3 b3 trim3 vss vss sg13_hv_nmos w=32u l=0.5u ng=4 as=8.48p ad=6.08p ps=50.1u pd=33.5u

* estimated wire loads
CW1 a0 vss 5f
CW2 a1 vss 5f
CW3 a2 vss 5f
CW4 a3 vss 5f
CW5 b0 vss 5f
CW6 b1 vss 5f
CW7 b2 vss 5f
CW8 b3 vss 5f

.ends pelif_cbank
