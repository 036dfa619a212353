* Slew-limited one-pole macromodel of opamp_nmos for the tran bench test
* Ideal elements only: a test fixture, never part of a block. The test reads its
* parameters from the .subckt line, so write them as plain numbers.

.subckt opamp_nmos VDD VSS INP INN OUT gm=10e-6 isource=1e-6 isink=1e-6 cint=1.6e-12 cubic=0

* Input offset of cubic times the cube of the output around mid-supply, in V, so that
* the loop holds the output on a known cubic of its input.
bswing swing VSS v = v(OUT, VSS) - 0.5 * v(VDD, VSS)
boffset off VSS v = {cubic} * v(swing, VSS) * v(swing, VSS) * v(swing, VSS)

* clipped transconductor into the integrator
bgm VSS x i = min(max({gm} * (v(INP) - v(INN) + v(off, VSS)), -{isink}), {isource})
cx x VSS {cint}
rx x VSS 1e12

* output buffer
eout OUT VSS x VSS 1
.ends opamp_nmos
