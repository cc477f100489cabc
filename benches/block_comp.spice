* smivref comparator offset, inputs floating on 50 fF as OUT and CREF are
.options method=gear reltol=1e-5 abstol=1e-16 vntol=1e-8 chgtol=1e-18
vbat vbat 0 {vdd}
vclk clk 0 pulse(0 {vdd} 0.3u 5n 5n 5u 10u)
vcm cm 0 {vdd-1.2}
vdm dm 0 dc 0
ep sp cm dm 0 0.5
en sn cm dm 0 -0.5
vsw ctl 0 pwl(0 1 0.2u 1 0.21u 0)

* memoryless switches, a sw element would keep its state between runs
g1 sp inp cur='(v(sp)-v(inp))*1m*v(ctl)'
g2 sn inn cur='(v(sn)-v(inn))*1m*v(ctl)'
cp inp 0 50f
cn inn 0 50f
x1 vbat 0 clk inp inn dec rdy smivref_comp

.control
let lo = -16m
let hi = 16m
let k = 0
while k < 11
  let mid = (lo + hi)/2
  alter vdm dc = mid
  tran 1n 1.8u
  let d = v(dec)[length(v(dec))-1] - v(vbat)[0]/2
  set dd = "$&d"
  setplot const
  if $dd < 0
    let lo = mid
  else
    let hi = mid
  end
  destroy all
  let k = k + 1
end
let offset_mv = (lo + hi)/2*1000
echo "offset_mv = $&offset_mv"
.endc
.end
