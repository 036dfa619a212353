* Slew-limited one-pole macromodel of opamp_nmos for the tran bench test
* Ideal elements only: a test fixture, never part of a block. The test reads its
* parameters from the .subckt line, so write them as plain numbers.

.subckt opamp_nmos VDD VSS INP INN OUT gm=10e-6 isource=1e-6 isink=1e-6 cint=1.6e-12

* clipped transconductor into the integrator
bgm VSS x i = min(max({gm} * (v(INP) - v(INN)), -{isink}), {isource})
cx x VSS {cint}
rx x VSS 1e12

* output buffer
eout OUT VSS x VSS 1
.ends opamp_nmos
