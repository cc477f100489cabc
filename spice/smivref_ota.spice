.subckt smivref_ota VBAT VSS VG TAIL INP INN OUT D0 D1 D2 D3 D4 D5 HALF
* input pair on the limited tail
xpair CS INP INN DP DN smivref_inpair
* loads and output stage
xload VBAT VSS DP DN OUT smivref_ota_load
* trim dac and tail limit
xdac VBAT VSS VG D0 D1 D2 D3 D4 D5 HALF DP DN TAIL CS smivref_trimdac
.ends
