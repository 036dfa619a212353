* Two-pole macromodel of opamp_nmos for the ac bench test
* Ideal elements only: a test fixture, never part of a block. The test reads its
* parameters from the .subckt line, so write them as plain numbers.

* stand in for M5, with no kit model
* The stand-in stays outside opamp_nmos, because nested in it ngspice names its
* device m.xdut.m.xm5.msky130_... and the bench's tail probe finds nothing.
.subckt sky130_fd_pr__nfet_01v8_lvt d g s b
msky130_fd_pr__nfet_01v8_lvt d g s b nstandin w=1e-6 l=1e-6
.model nstandin nmos level=1 vto=0.4 kp=100e-6
.ends

.subckt opamp_nmos VDD VSS INP INN OUT a0=1000 f1=1e3 f2=1.5e6 ksup=0.1 rin=100e3 itail=1.5e-6 iother=5e-6
.param rpole=1e6 twopi=6.283185307179586

* supply current: the tail diode and the rest of the op-amp
xm5 tail tail VSS VSS sky130_fd_pr__nfet_01v8_lvt
itail VDD tail {itail}
iother VDD VSS {iother}

* input resistor, the only noise source
rin INP inp_int {rin}

* first pole, gain a0
* A VCCS driven by its own node is a noiseless resistor.
g1 VSS n1 inp_int INN {a0/rpole}
gr1 n1 VSS n1 VSS {1/rpole}
c1 n1 VSS {1/(twopi*f1*rpole)}

* second pole, gain 1
g2 VSS n2 n1 VSS {1/rpole}
gr2 n2 VSS n2 VSS {1/rpole}
c2 n2 VSS {1/(twopi*f2*rpole)}

* output buffer, then ksup times the supply in series
ebuf mid VSS n2 VSS 1
esup OUT mid VDD VSS {ksup}
.ends opamp_nmos
