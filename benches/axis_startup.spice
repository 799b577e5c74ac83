* ashcap whole-axis start-up: supply ramp, phases and power-good
* Used by the loop and cal_mismatch benches, after tslot and tpgood are set.

* supply
* The axis starts from a 100 ns ramp with uic, because the operating point
* with the supply already up fails at tt and slow_cold. Ramps of 0.5 and 2 us
* stopped the solver where the logic wakes up near vdd = 0.4 V, because steps
* of up to 200 ns let many gates regenerate inside one step, and so did a ramp
* through a 1 ohm source resistance. The ramp is drawn in 5 ns segments of the
* same slope, so that every step inside it is short: a plain ramp stopped at
* slow_cold in an 8 ns step near 0.77 V once the step history had moved.
vdd vdd 0 pwl(0 0 5n {0.05*vdd} 10n {0.1*vdd} 15n {0.15*vdd} 20n {0.2*vdd}
+ 25n {0.25*vdd} 30n {0.3*vdd} 35n {0.35*vdd} 40n {0.4*vdd} 45n {0.45*vdd}
+ 50n {0.5*vdd} 55n {0.55*vdd} 60n {0.6*vdd} 65n {0.65*vdd} 70n {0.7*vdd}
+ 75n {0.75*vdd} 80n {0.8*vdd} 85n {0.85*vdd} 90n {0.9*vdd} 95n {0.95*vdd} 100n {vdd})

* phases and power-good
* The phases start one cycle late, after the bias has settled: at slow_cold,
* phases running through the ramp stopped the solver before the first cycle
* was over. pgood rises after the first phi1 edge, which resets the search.
xclock phi1 phi2 phi3 phi4 bench_clock vhigh={vdd} tstart={4*tslot}
vpgood pgood_source 0 pwl(0 0 {tpgood} 0 {tpgood+5n} {vdd})
rpgood pgood_source pgood 200

* solver
* rshunt puts 1e12 ohm from every node to ground, because capacitor plates
* float in phases 3 and 4. Both sides of each differential pair sit at the same
* common mode, so what the shunts draw cancels and only the differential
* voltage leaks: up to about 50 mV on the floating lead plates for 5 us,
* 0.25 aC a cycle, which is 0.02% of the 1.34 fC that the integral branch
* carries a cycle at full scale.
.options method=trap rshunt=1e12
