* trim_array: sign plus seven bit segmented split-capacitor offset trim

.subckt trim_array sp sn t7 t6 t5 t4 t3 t2 t1 t0 p1 p2 vrl vrh vdd vss

* armed from phase 2 to the next phase 1
* The plates follow a latch rather than p2 itself, so they do not fall back
* at the end of phase 2 while the charge integrator holds v.
xarm armed armedb p1 vdd vss sg13g2_nor2_1
xarmb armedb armed p2 vdd vss sg13g2_nor2_1

* latch loads
* Unloaded, the latch flipped in 0.4 ns, inside one solver step on the phase 2
* edge, and at fs the Newton iterates of the gating stacks ran away and stopped
* the run. The loads spread the flip over about 2 ns and many steps.
xcarm armed vss cap_cmim w=8.16u l=8.16u $ 100 fF, four times the gates on armed, 2 ns flip against the 60 ns the plates have
xcarmb armedb vss cap_cmim w=8.16u l=8.16u $ 100 fF, so both halves of the latch are slowed alike

* bit gating, low drives the plate to vrh
* The code may change in phase 1, while every plate is held at vrl.
xg0 g0 t0 armed vdd vss sg13g2_nand2_1
xg1 g1 t1 armed vdd vss sg13g2_nand2_1
xg2 g2 t2 armed vdd vss sg13g2_nand2_1
xg3 g3 t3 armed vdd vss sg13g2_nand2_1
xg4 g4 t4 armed vdd vss sg13g2_nand2_1
xg5 g5 t5 armed vdd vss sg13g2_nand2_1
xg6 g6 t6 armed vdd vss sg13g2_nand2_1

* bottom-plate drivers
* The PMOS sees only 0.65 V of gate drive and gets the wider channel. Every
* plate still settles to 0.1% within 60 ns of p2 at slow_cold.
xn0 b0 g0 vrl vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xp0 b0 g0 vrh vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xn1 b1 g1 vrl vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xp1 b1 g1 vrh vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xn2 b2 g2 vrl vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xp2 b2 g2 vrh vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xn3 b3 g3 vrl vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xp3 b3 g3 vrh vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xn4 b4 g4 vrl vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xp4 b4 g4 vrh vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xn5 b5 g5 vrl vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xp5 b5 g5 vrh vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xn6 b6 g6 vrl vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xp6 b6 g6 vrh vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* LSB segment, unit 6.57 fF
* With seven units on the bridge node and a one-unit bridge, each unit here
* weighs an eighth of a unit at the top (0.82 fF).
xcl0 bridge b0 cap_cmim w=2.04u l=2.04u
xcl1a bridge b1 cap_cmim w=2.04u l=2.04u
xcl1b bridge b1 cap_cmim w=2.04u l=2.04u
xcl2a bridge b2 cap_cmim w=2.04u l=2.04u
xcl2b bridge b2 cap_cmim w=2.04u l=2.04u
xcl2c bridge b2 cap_cmim w=2.04u l=2.04u
xcl2d bridge b2 cap_cmim w=2.04u l=2.04u
xcw_bridge bridge vss cparasitic c=1f

* bridge
* A unit plus a seventh of the 1.3 fF of parasitics on the bridge node, which
* keeps the step from code 7 to 8 at one LSB.
xcb top bridge cap_cmim w=2.07u l=2.07u

* The bridge node has no DC path, so it is reset to vrl in phase 1.
xnr bridge p1 vrl vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* MSB segment, one unit is 8 LSB
xcm3 top b3 cap_cmim w=2.04u l=2.04u
xcm4a top b4 cap_cmim w=2.04u l=2.04u
xcm4b top b4 cap_cmim w=2.04u l=2.04u
xcm5a top b5 cap_cmim w=2.04u l=2.04u
xcm5b top b5 cap_cmim w=2.04u l=2.04u
xcm5c top b5 cap_cmim w=2.04u l=2.04u
xcm5d top b5 cap_cmim w=2.04u l=2.04u
xcm6a top b6 cap_cmim w=2.04u l=2.04u
xcm6b top b6 cap_cmim w=2.04u l=2.04u
xcm6c top b6 cap_cmim w=2.04u l=2.04u
xcm6d top b6 cap_cmim w=2.04u l=2.04u
xcm6e top b6 cap_cmim w=2.04u l=2.04u
xcm6f top b6 cap_cmim w=2.04u l=2.04u
xcm6g top b6 cap_cmim w=2.04u l=2.04u
xcm6h top b6 cap_cmim w=2.04u l=2.04u
xcw_top top vss cparasitic c=5f

* balance capacitor, equal to the array seen from its top (104 fF)
xcd balance vrl cap_cmim w=8.28u l=8.28u
xcw_balance balance vss cparasitic c=5f

* sign
* t7 = 1 joins the array to sp and the balance capacitor to sn, t7 = 0 the
* reverse. Minimum switches keep their gate leakage into the summing nodes low.
xsignb sign_n t7 vdd vss sg13g2_inv_1
xsign sign_p sign_n vdd vss sg13g2_inv_1
xsp top sign_p sp vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xsn top sign_n sn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xdp balance sign_n sp vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xdn balance sign_p sn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
.ends trim_array
