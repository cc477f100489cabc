* operating point hint for the analog top: its search can end in the high-current state or fail at fast_hot;
* from the hint the first iteration converges, but needs more than the default 100 steps
* the start-up cell's nodes are part of the hint: without them gmin and source stepping fail at slow_cold sample 9
.options itl1=400
.nodeset v(PREFIX.vg)={vdd-1.22} v(PREFIX.out)={vdd-1.22} v(PREFIX.xota.xload.pm)={vdd-1.4}
+ v(PREFIX.a)=0.62 v(PREFIX.b)=0.62 v(PREFIX.e8)=0.57 v(PREFIX.top2)=1.22 v(PREFIX.tail)=1.35
+ v(PREFIX.xota.cs)=1.33 v(PREFIX.xota.dp)=1.0 v(PREFIX.xota.dn)=1.0 v(vref)=1.22
+ v(PREFIX.sns)={vdd} v(PREFIX.xstartup.low)=0 v(PREFIX.xstartup.dead)=0 v(PREFIX.xstartup.live)={vdd}
+ v(PREFIX.xstartup.gi)=0 v(PREFIX.xstartup.supply)={vdd} v(PREFIX.xstartup.under)=0
