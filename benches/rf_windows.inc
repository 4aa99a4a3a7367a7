* RF window tables
.control
set wr_singlescale
set wr_vecnames

* Copy the waveforms, since the window vectors reuse their names
let all_vout = v(vout)
let all_vrf = v(rfin)
let all_isrc = -i(vsource)
let all_vsrc = v(emf)
let all_iload = loadcurrent
let all_vpg = v(pg)
let all_vpgv = v(pgv)
let all_vddt = v(vddt)

* Slice three windows of 200 carrier cycles at 48 points a cycle
let last1 = length(time) - 1
let last0 = last1 - 9599
let prev1 = last1 - 117600
let prev0 = prev1 - 9599

* Write the first window
let t = time[0,9599]
let vout = all_vout[0,9599]
let vrf = all_vrf[0,9599]
let isrc = all_isrc[0,9599]
let vsrc = all_vsrc[0,9599]
let iload = all_iload[0,9599]
let vpg = all_vpg[0,9599]
let vpgv = all_vpgv[0,9599]
let vddt = all_vddt[0,9599]
setscale t
wrdata rf_start.txt vout vrf isrc vsrc iload vpg vpgv vddt

* Write the window 1 us before the end
let t = time[prev0,prev1]
let vout = all_vout[prev0,prev1]
let vrf = all_vrf[prev0,prev1]
let isrc = all_isrc[prev0,prev1]
let vsrc = all_vsrc[prev0,prev1]
let iload = all_iload[prev0,prev1]
let vpg = all_vpg[prev0,prev1]
let vpgv = all_vpgv[prev0,prev1]
let vddt = all_vddt[prev0,prev1]
setscale t
wrdata rf_prev.txt vout vrf isrc vsrc iload vpg vpgv vddt

* Write the last window
let t = time[last0,last1]
let vout = all_vout[last0,last1]
let vrf = all_vrf[last0,last1]
let isrc = all_isrc[last0,last1]
let vsrc = all_vsrc[last0,last1]
let iload = all_iload[last0,last1]
let vpg = all_vpg[last0,last1]
let vpgv = all_vpgv[last0,last1]
let vddt = all_vddt[last0,last1]
setscale t
wrdata rf_last.txt vout vrf isrc vsrc iload vpg vpgv vddt
.endc
