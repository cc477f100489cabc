* operating point hint of the slow part at 0 C: emitters and amplifier nodes as found at ss, 4.2 V and 0 C
.options itl1=400
.nodeset v(PREFIX.vg)={vdd-1.22} v(PREFIX.out)={vdd-1.22} v(PREFIX.xota.xload.pm)={vdd-1.4}
+ v(PREFIX.a)=0.675 v(PREFIX.b)=0.675 v(PREFIX.top2)=1.22 v(PREFIX.tail)=1.6 v(PREFIX.xota.cs)=1.6
+ v(PREFIX.xota.dp)=1.1 v(PREFIX.xota.dn)=1.1 v(vref)=1.22
