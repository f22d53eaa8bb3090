* DHLx1 D, Miller part at TT 0.7 V 25 C, a testbench written apart from the cell recipes
* the run folder holds a .spiceinit that loads bsimcmg.osdi and sets one thread
.param vdd=0.7
.include @MODEL@
.include @NETLIST@
.options klu reltol=1e-5 chgtol=1e-19
.temp 25

x1 vss vdd clk d q DHLx1_ASAP7_75t_R

vvss vss 0 0
vvdd vdd 0 pwl(0 0 50p {vdd})

* clock high from 150 ps to 700 ps (latch transparent), low from 750 ps (opaque)
vclk clk 0 pwl(0 0 100p 0 150p {vdd} 700p {vdd} 750p 0)

* D rises and falls once while transparent and once while opaque, 50 ps ramps (40 ps from 10 to 90 %)
vd d 0 pwl(0 0 300p 0 350p {vdd} 500p {vdd} 550p 0 900p 0 950p {vdd} 1100p {vdd} 1150p 0)

.control
tran 0.25p 1300p uic

* threshold crossings found from the waveform, not from the stimulus
meas tran t_rise_open_lo when v(d)=0.07 rise=1
meas tran t_rise_open_hi when v(d)=0.63 rise=1
meas tran t_fall_open_hi when v(d)=0.63 fall=1
meas tran t_fall_open_lo when v(d)=0.07 fall=1
meas tran t_rise_shut_lo when v(d)=0.07 rise=2
meas tran t_rise_shut_hi when v(d)=0.63 rise=2
meas tran t_fall_shut_hi when v(d)=0.63 fall=2
meas tran t_fall_shut_lo when v(d)=0.07 fall=2

meas tran q_rise_open integ i(vd) from=$&t_rise_open_lo to=$&t_rise_open_hi
meas tran q_fall_open integ i(vd) from=$&t_fall_open_hi to=$&t_fall_open_lo
meas tran q_rise_shut integ i(vd) from=$&t_rise_shut_lo to=$&t_rise_shut_hi
meas tran q_fall_shut integ i(vd) from=$&t_fall_shut_hi to=$&t_fall_shut_lo

* storage node (net 8) before and after each transparent ramp, so the cases are what they claim
meas tran node_open_before find v(x1.n_m3_d) at=295p
meas tran node_open_after find v(x1.n_m3_d) at=495p
meas tran node_shut_before find v(x1.n_m3_d) at=895p
meas tran node_shut_after find v(x1.n_m3_d) at=1095p

let swing = 0.56
let miller_rise = (q_rise_shut - q_rise_open) / swing * 1e15
let miller_fall = (q_fall_open - q_fall_shut) / swing * 1e15
let open_move = abs(node_open_after - node_open_before) / 0.7
let shut_move = abs(node_shut_after - node_shut_before) / 0.7
print miller_rise miller_fall open_move shut_move
quit
.endc
.end
