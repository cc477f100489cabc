* operating point hint for the analog top: its search can end in the high-current state or fail at fast_hot,
* and from emitters at 0.55 V it ends in a state of 5 nA at slow_cold; from the hint the first iteration
* converges, but needs more than the default 100 steps
.options itl1=400
.nodeset v(PREFIX.vg)={vdd-1.22} v(PREFIX.out)={vdd-1.22} v(PREFIX.xota.xload.pm)={vdd-1.4}
+ v(PREFIX.a)=0.62 v(PREFIX.b)=0.62 v(PREFIX.top2)=1.22 v(PREFIX.tail)=1.35 v(PREFIX.xota.cs)=1.33
+ v(PREFIX.xota.dp)=1.0 v(PREFIX.xota.dn)=1.0 v(vref)=1.22
