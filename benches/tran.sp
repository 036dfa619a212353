Unity-gain follower of opamp_nmos: distortion, slew rate and settling

vdd vdd 0 dc {vdd}
vmid mid 0 dc {vcm}
vstep step mid dc -0.2 pulse(-0.2 0.2 5u 1n 1n 100u 1)
vsine inp step dc 0 sin(0 0 10k)
xdut vdd 0 inp out out opamp_nmos
cload out 0 {cload}

* Both runs start from the operating point at their first input. The step
* run starts at vcm - 0.2 V, steps up at 5 us and down at 105 us. The sine
* run sets the step source to zero and puts 0.4 V peak on vsine. Each run
* writes its waveform for the post script, which prints thd, slew_rate and
* settling_time.
.control
set wr_singlescale
set wr_vecnames

* step both ways
tran 5n 205u 0 20n
wrdata tran_step.txt v(inp) v(out)

* sine at 10 kHz
alter @vstep[pulse] = [ 0 0 0 1n 1n 1 2 ]
alter @vsine[sin] = [ 0 0.4 10k ]
tran 20n 500u 0 50n
wrdata tran_sine.txt v(inp) v(out)
.endc

.end
