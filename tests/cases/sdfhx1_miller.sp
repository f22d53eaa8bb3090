* SDFHx1 SE rise, Miller part at TT 0.7 V 25 C, a testbench written apart from the cell recipes
* the run folder holds a .spiceinit that loads bsimcmg.osdi and sets one thread
.param vdd=0.7
.include @MODEL@
.include @NETLIST@
.options klu reltol=1e-5 chgtol=1e-19
.temp 25

x1 vss vdd clk se d si qn SDFHx1_ASAP7_75t_R

vvss vss 0 0
vvdd vdd 0 pwl(0 0 50p {vdd})

* one clock pulse, then low from 350 ps so that the master stays transparent; D stays low
vclk clk 0 pwl(0 0 100p 0 150p {vdd} 300p {vdd} 350p 0)
vd d 0 0

* held: SE rises after an SI pulse with D selected, so node 11 stays high on D low and then on SI low
* switching: SE rises with SI high, so node 11 falls from the inverse of D to the inverse of SI
* 50 ps ramps (40 ps from 10 to 90 %)
vsi si 0 pwl(0 0 500p 0 550p {vdd} 700p {vdd} 750p 0 1300p 0 1350p {vdd})
vse se 0 pwl(0 0 900p 0 950p {vdd} 1100p {vdd} 1150p 0 1500p 0 1550p {vdd})

.control
tran 0.25p 1750p uic

* slew thresholds of the kit's header, in % of the supply
let lower = 0.7 * @SLEW_LOWER_RISE@ / 100
let upper = 0.7 * @SLEW_UPPER_RISE@ / 100

* threshold crossings found from the waveform, not from the stimulus
meas tran t_held_lo when v(se)=$&lower rise=1
meas tran t_held_hi when v(se)=$&upper rise=1
meas tran t_switching_lo when v(se)=$&lower rise=2
meas tran t_switching_hi when v(se)=$&upper rise=2

meas tran q_held integ i(vse) from=$&t_held_lo to=$&t_held_hi
meas tran q_switching integ i(vse) from=$&t_switching_lo to=$&t_switching_hi

* master node (net 11) before and after each SE ramp
meas tran node_held_before find v(x1.n_m6_d) at=895p
meas tran node_held_after find v(x1.n_m6_d) at=1095p
meas tran node_switching_before find v(x1.n_m6_d) at=1495p
meas tran node_switching_after find v(x1.n_m6_d) at=1745p

let swing = upper - lower
let held = -q_held / swing * 1e15
let switching = -q_switching / swing * 1e15
let miller_rise = switching - held
let held_move = abs(node_held_after - node_held_before) / 0.7
let switching_fall = (node_switching_before - node_switching_after) / 0.7
print held switching miller_rise held_move switching_fall
quit
.endc
.end
