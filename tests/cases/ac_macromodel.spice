* Two-pole macromodel of opamp_nmos for the ac bench test
* Ideal elements only: a test fixture, never part of a block. The test reads its
* parameters from the .subckt line, so write them as plain numbers.

.subckt opamp_nmos VDD VSS INP INN OUT a0=1000 f1=1e3 f2=1.5e6 ksup=0.1 rin=100e3 itail=1.5e-6 iother=5e-6
.param rpole=1e6 twopi=6.283185307179586

* supply current
itail VDD VSS {itail}
iother VDD VSS {iother}

* input resistor, the only noise source
rin INP inp_int {rin}

* gate of the input pair
* The bench's current injection needs a gate current and an output resistance.
* Both are small enough to leave every figure on its hand value.
cin INN VSS 10f

* first pole, gain a0
* A VCCS driven by its own node is a noiseless resistor.
g1 VSS n1 inp_int INN {a0/rpole}
gr1 n1 VSS n1 VSS {1/rpole}
c1 n1 VSS {1/(twopi*f1*rpole)}

* second pole, gain 1
g2 VSS n2 n1 VSS {1/rpole}
gr2 n2 VSS n2 VSS {1/rpole}
c2 n2 VSS {1/(twopi*f2*rpole)}

* output buffer, ksup times the supply in series, and the output resistance
ebuf mid VSS n2 VSS 1
esup drive mid VDD VSS {ksup}
rout drive OUT 10
.ends opamp_nmos
