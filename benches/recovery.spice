* smivref recovery from the high-current state and from a battery dip, every control line low
.include "$ROOT/spice/smivref_ota.spice"
.include "$ROOT/spice/smivref_analog.spice"

.param tpull=0.5m tdip=8m

* battery: 100 us at 2.0 V with 1 us edges, once the first case has recovered
vbat vbat 0 pwl(0 {vdd} {tdip} {vdd} {tdip+1u} 2.0 {tdip+101u} 2.0 {tdip+102u} {vdd})
vdig vdig 0 {vdig}

xanalog vbat 0 vdig vref 0 0 0 0 0 0 0 0 0 0 ready dec rdy smivref_analog

* next stage: a mos gate and 2 pF
xload 0 vref 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
cload vref 0 2p

* pull: 10 uS from VG to VSS for 200 us with 1 us edges, which drives the core into its high-current state
vwin win 0 pwl(0 0 {tpull} 0 {tpull+1u} 1 {tpull+201u} 1 {tpull+202u} 0)
bpull xanalog.vg 0 i=10u*v(win)*max(v(xanalog.vg), 0)

* start in the running state: the operating point has a second, high-current solution
.nodeset v(xanalog.vg)={vdd-1.22} v(xanalog.out)={vdd-1.22} v(xanalog.xota.xload.pm)={vdd-1.4}
+ v(xanalog.a)=0.55 v(xanalog.b)=0.55 v(xanalog.top2)=1.22 v(xanalog.tail)=1.35 v(xanalog.xota.cs)=1.33
+ v(xanalog.xota.dp)=1.0 v(xanalog.xota.dn)=1.0 v(vref)=1.22
.options itl1=400

.control
save v(vref) v(xanalog.vg) v(vbat) i(vbat)
tran 5u 15m 0 10u
let tpull = 0.5m
let tdip = 8m
let trelease1 = tpull + 202u
let trelease2 = tdip + 102u
meas tran vref_before find v(vref) at=0.45m
meas tran vref_top max v(vref) from=0.3m to=0.5m
meas tran vref_bottom min v(vref) from=0.3m to=0.5m
meas tran vref_pulled min v(vref) from=0.6m to=0.702m

* last time outside 1% of the undisturbed VREF after each release
let outside = abs(v(vref) - vref_before) gt 0.01 * vref_before
let late1 = outside * (time gt trelease1) * (time lt tdip)
let late2 = outside * (time gt trelease2)
let recovery_pull_ms = 1e3 * (vecmax(time * late1) - trelease1)
let recovery_dip_ms = 1e3 * (vecmax(time * late2) - trelease2)
if vecmax(late1) = 0
  let recovery_pull_ms = 0
end
if vecmax(late2) = 0
  let recovery_dip_ms = 0
end
let recovery_ms = recovery_pull_ms
if recovery_dip_ms gt recovery_ms
  let recovery_ms = recovery_dip_ms
end

* the core must run before the pull, and the pull must reach the high-current state
let running = (vref_before gt 1.1) * (vref_before lt 1.35) * (vref_top - vref_bottom lt 1m)
let pulled = vref_pulled gt 1.5
if running * pulled = 0
  let recovery_ms = 99
end
echo "running = $&running"
echo "pulled = $&pulled"
echo "vref_before = $&vref_before"
echo "vref_pulled = $&vref_pulled"
echo "recovery_pull_ms = $&recovery_pull_ms"
echo "recovery_dip_ms = $&recovery_dip_ms"
echo "recovery_ms = $&recovery_ms"
.endc
.end
