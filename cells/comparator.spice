* comparator: preamplifier, double-tail latch and NOR set-reset latch

.subckt comparator inp inn bit bitb strobe ib_cmp vdd vss

* preamplifier, 15 uA
xmref ib_cmp ib_cmp vss vss sg13_lv_nmos w=2.5u l=2u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
xmtail ptail ib_cmp vss vss sg13_lv_nmos w=7.5u l=2u ng=3 ad=1.8p as=1.8p pd=11.44u ps=11.44u $ 3x the reference, same finger width
xmin1 prea inp ptail vss sg13_lv_nmos w=20u l=1u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u $ 20 um2 for 1.2 mV sigma, near weak inversion for gm
xmin2 preb inn ptail vss sg13_lv_nmos w=20u l=1u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u

* diode loads with a weaker cross-coupled pair, gain gm_in/(gm_diode - gm_cross)
xmdioa prea prea vdd vdd sg13_lv_pmos w=3u l=1u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ wide enough to keep prea near 0.5 V at slow_cold
xmdiob preb preb vdd vdd sg13_lv_pmos w=3u l=1u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xmcrsa prea preb vdd vdd sg13_lv_pmos w=2.55u l=1u ng=1 ad=0.867p as=0.867p pd=5.78u ps=5.78u $ 0.85 of the diode, gain 11.6 to 12.8, no hysteresis
xmcrsb preb prea vdd vdd sg13_lv_pmos w=2.55u l=1u ng=1 ad=0.867p as=0.867p pd=5.78u ps=5.78u

* integrating stage, precharged high while strobe is low
xmitail itail strobe vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ current-limited, so the input pair splits it
xmia fn preb itail vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ long channel for its lower threshold at slow_cold
xmib fp prea itail vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmpra fn strobe vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ long, a softer precharge edge keeps the solver converging at reltol=1e-4
xmprb fp strobe vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* latch, released by whichever of fn and fp falls first
xmstrobep strobeb strobe vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u $ inv_1 sizes
xmstroben strobeb strobe vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
xmltail ltail strobeb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmlpa set reset ltail vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmlpb reset set ltail vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmlna set reset vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmlnb reset set vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmrla set fn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmrlb reset fp vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* output latch, holds the bit while the latch is reset
xnorset bitb set bit vdd vss sg13g2_nor2_1
xnorreset bit reset bitb vdd vss sg13g2_nor2_1

* wire loads
xcwib ib_cmp vss cparasitic c=20f
xcwstrobe strobe vss cparasitic c=10f

.ends comparator
