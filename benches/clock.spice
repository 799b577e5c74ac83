* ashcap bench clock: four non-overlapping phases at 150 kHz
* Each phase is high for 1.647 us (5 ns edges included) in a 1.6667 us slot, so the
* gaps between phases are 20 ns. The drivers have 200 ohm of source resistance.

.subckt bench_clock phi1 phi2 phi3 phi4 params: vhigh=1.2 tstart=0
.param tslot=1.666667u tedge=5n tgap=20n
.param twidth={tslot-tgap-2*tedge} tperiod={4*tslot}
v1 c1 0 pulse(0 {vhigh} {tstart+tgap/2} {tedge} {tedge} {twidth} {tperiod})
v2 c2 0 pulse(0 {vhigh} {tstart+tgap/2+tslot} {tedge} {tedge} {twidth} {tperiod})
v3 c3 0 pulse(0 {vhigh} {tstart+tgap/2+2*tslot} {tedge} {tedge} {twidth} {tperiod})
v4 c4 0 pulse(0 {vhigh} {tstart+tgap/2+3*tslot} {tedge} {tedge} {twidth} {tperiod})
r1 c1 phi1 200
r2 c2 phi2 200
r3 c3 phi3 200
r4 c4 phi4 200
.ends bench_clock
