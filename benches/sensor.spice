* ashcap bench sensor: one-axis capacitive proof mass (not part of the IP)
*
* x is the displacement of the mass toward stator_top. A positive acceleration
* of the frame (accel_g, in g) pushes the mass toward stator_bottom, so the
* loop answers it with pulses on stator_top.
*
* The mechanics are the usual electrical analogue, scaled for the solver:
* node vel carries the velocity in mm/s, currents are forces in nN, so the
* mass is a capacitor, the damper a resistor and the spring an inductor whose
* current gives x. The operating point is then the static displacement.

.subckt sensor rotor stator_top stator_bottom params: accel_g=0
.param mass=5e-9 spring=0.79 damping=63e-6 c0=2p gap=2u g0=9.80665
.param stop=1800

* mass, damper and spring
cmass vel 0 {mass*1e6}
rdamper vel 0 {1/(damping*1e6)}
lspring vel spring_sense {1/(spring*1e6)}
vspring spring_sense 0 0

* frame acceleration and electrostatic force on both electrodes, in nN
bforce 0 vel i=v(ftop) - v(fbottom) - 1e9*mass*g0*accel_g
bftop ftop 0 v=0.5e9*c0*gap*v(stator_top, rotor)^2/(gap - v(xm)*1e-9)^2
bfbottom fbottom 0 v=0.5e9*c0*gap*v(stator_bottom, rotor)^2/(gap + v(xm)*1e-9)^2

* displacement in nm, held inside the end stops
bx xm 0 v=max(min(i(vspring)/spring, stop), -stop)

* gap-dependent sense capacitors, charge conserving
* The part of each capacitance that moves with x is carried as a charge: a
* B source sets node qtop to (C(x) - c0) V / c0, a linear c0 from qtop
* through a 0 V source carries the derivative of that charge, and an F source
* passes the same current from stator to rotor. The simulator integrates it
* like any capacitor. A ddt() inside a B source took about 45 Newton
* iterations a time point once the mass moved, and read 0.5% high with the
* mass 62 nm off centre.
ctop stator_top rotor {c0}
cbottom stator_bottom rotor {c0}
bqtop qtop 0 v=(gap/(gap - v(xm)*1e-9) - 1)*v(stator_top, rotor)
vqtop qtop qtop_c 0
cqtop qtop_c 0 {c0}
fqtop stator_top rotor vqtop 1
bqbottom qbottom 0 v=(gap/(gap + v(xm)*1e-9) - 1)*v(stator_bottom, rotor)
vqbottom qbottom qbottom_c 0
cqbottom qbottom_c 0 {c0}
fqbottom stator_bottom rotor vqbottom 1
.ends sensor

* The mass held at x_nm, for calibration and block benches.
.subckt sensor_clamped rotor stator_top stator_bottom params: x_nm=0
.param c0=2p gap=2u
ctop stator_top rotor {c0*gap/(gap - x_nm*1e-9)}
cbottom stator_bottom rotor {c0*gap/(gap + x_nm*1e-9)}
.ends sensor_clamped
