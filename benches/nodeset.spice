* the operating point has a second, high-current solution, so the search starts near the running state
.nodeset v(PREFIX.vg)={vdd-1.22} v(PREFIX.out)={vdd-1.22} v(PREFIX.xota.xload.pm)={vdd-1.2}
+ v(PREFIX.a)=0.58 v(PREFIX.b)=0.58 v(PREFIX.inp)=0.58 v(PREFIX.e8)=0.52 v(PREFIX.top2)=1.23
+ v(PREFIX.tail)=1.38 v(PREFIX.xota.dp)=0.95 v(PREFIX.xota.dn)=0.95 v(PREFIX.sns)={vdd}
