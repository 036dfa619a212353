* One-pole amplifier with a loaded output, for the ac bench's loop test
* Ideal elements only: a test fixture, never part of a block. The test reads its
* parameters from the .subckt line, so write them as plain numbers.
* The follower's return ratio is a0 / ((1 + s/w1) (1 + s rout (cload + cin))),
* because the amplifier's 10 kohm output drives the load and the gate at INN.

.subckt opamp_nmos VDD VSS INP INN OUT a0=1000 f1=1e3 rout=10e3 cin=1e-12 ksup=0.1 isupply=5e-6
.param rpole=1e6 twopi=6.283185307179586

* supply current
isupply VDD VSS {isupply}

* gate of the input pair
cin INN VSS {cin}

* single pole, gain a0
g1 VSS n1 INP INN {a0/rpole}
gr1 n1 VSS n1 VSS {1/rpole}
c1 n1 VSS {1/(twopi*f1*rpole)}

* buffer, supply term and output resistance
ebuf mid VSS n1 VSS 1
esup drive mid VDD VSS {ksup}
rout drive OUT {rout}
.ends opamp_nmos
