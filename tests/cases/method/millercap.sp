* test circuit of the method: a 1 fF capacitor from A to a node that an ideal source either
* holds at ground (SEL low) or drives to vdd - v(a) (SEL high), so the charge doubles when SEL is high
.subckt MILLERCAP VSS VDD A SEL
cm a out 1f
csel sel vss 0.5f
bout out vss v = v(sel) > 0.5 * v(vdd) ? v(vdd) - v(a) : 0
.ends
