Follower and inverting unity-gain circuits of opamp_nmos: distortion, slew rate and settling

* solve with the KLU sparse solver, which halves the time on the extracted layout
.option klu

vdd vdd 0 dc {vdd}
vmid mid 0 dc {vcm}

* unity-gain follower
vstep step mid dc -0.2 pulse(-0.2 0.2 5u 1n 1n 40u 1)
vsine inp step dc 0 sin(0 0 10k)
xdut vdd 0 inp out out opamp_nmos
cload out 0 {cload}

* inverting unity gain, R1 = R2
vdrive drive mid dc 0 sin(0 0 10k)
r1 drive inn_inv 1meg
r2 out_inv inn_inv 1meg
xinv vdd 0 mid inn_inv out_inv opamp_nmos
cload_inv out_inv 0 {cload}

* Each run starts from the operating point at its first input, and a circuit
* that a run does not drive sits at vcm. The step run starts the follower at
* vcm - 0.2 V, steps it up at 5 us and down at 45 us; 40 us is over four times
* the longest settling on either op-amp. The sine run sets the step source to
* zero and puts 0.4 V peak on vsine and on vdrive at once, since the two circuits
* share only ideal sources. Each run writes its waveforms for the post script,
* which prints thd (inverting), thd_follower, slew_rate and settling_time.
* The sine run ends two periods after one period of settling, because the post
* script reads the last two periods and longer runs read the same figures.
.control
set wr_singlescale
set wr_vecnames

* step the follower
tran 5n 85u 0 20n
wrdata tran_step.txt v(inp) v(out)

* sine on both circuits
alter @vstep[pulse] = [ 0 0 0 1n 1n 1 2 ]
alter @vsine[sin] = [ 0 0.4 10k ]
alter @vdrive[sin] = [ 0 0.4 10k ]
tran 20n 300u 0 50n
wrdata tran_sine.txt v(inp) v(out)
wrdata tran_inverting.txt v(drive) v(out_inv)
.endc

.end
