* pelif_cbank: trimmed filter capacitor in two parts of 3:1 (C1 joins them, C2 splits them)
.subckt pelif_cbank ca cb vss trim3 trim2 trim1 trim0

* Every trim step is split 3:1, so cb takes a quarter of what each step adds
* and DOCCII2's HP copy of gain 4 stays exact at every code. The fixed parts
* total 2.83 pF. With the node capacitance that the conveyors add, typical
* trims to code 6, slow to 1 and fast to 13.

* part a, three quarters
XCA0 ca vss cap_cmim w=37.42u l=37.42u    ; 2.10 pF
XCA1 ca a0 cap_cmim w=8.31u l=8.31u        ; 0.105 pF, with b0 one step of 3.3% on the whole capacitor
XCA2 ca a1 cap_cmim w=11.78u l=11.78u      ; 0.21 pF
XCA3 ca a2 cap_cmim w=16.68u l=16.68u      ; 0.42 pF
XCA4 ca a3 cap_cmim w=23.61u l=23.61u      ; 0.84 pF
XSA0 a0 trim0 vss vss sg13_hv_nmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u    ; about 0.35 kOhm on, loss far under 0.1% of 1/R2
XSA1 a1 trim1 vss vss sg13_hv_nmos w=12u l=0.5u ng=2 as=4.08p ad=3.48p ps=25.36u pd=13.16u
XSA2 a2 trim2 vss vss sg13_hv_nmos w=24u l=0.5u ng=3 as=7.36p ad=6.16p ps=37.4u pd=25.2u
XSA3 a3 trim3 vss vss sg13_hv_nmos w=48u l=0.5u ng=6 as=12.72p ad=11.52p ps=75.36u pd=51.16u

* part b, one quarter
* The fixed part b sits 29 fF over a third of part a, where the schematic had
* it 79 fF under to leave room for x2's own capacitance. HP needs more than x2
* gives: n_in's device capacitance must reach HP as well (57 fF moved from part
* a to part b), and on the drawn DOCCII2 the follower's gate-drain capacitance
* keeps about 1% of the x current from the copies, and x2 carries 72 fF of
* wiring and well against the 80 fF estimate, 13 fF of it to vg, which moves
* with x (25 fF more moved). The total stays 2.83 pF.
XCB0 cb vss cap_cmim w=22.05u l=22.05u    ; 0.73 pF
XCB1 cb b0 cap_cmim w=4.78u l=4.78u        ; 0.035 pF
XCB2 cb b1 cap_cmim w=6.78u l=6.78u        ; 0.07 pF
XCB3 cb b2 cap_cmim w=9.61u l=9.61u        ; 0.14 pF
XCB4 cb b3 cap_cmim w=13.61u l=13.61u      ; 0.28 pF
XSB0 b0 trim0 vss vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u    ; a third of part a's switch, same time constant
XSB1 b1 trim1 vss vss sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XSB2 b2 trim2 vss vss sg13_hv_nmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XSB3 b3 trim3 vss vss sg13_hv_nmos w=16u l=0.5u ng=2 as=5.44p ad=4.64p ps=33.36u pd=17.16u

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
