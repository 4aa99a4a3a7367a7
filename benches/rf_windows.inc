* RF window tables
.control
set wr_singlescale
set wr_vecnames

* Write the source's set EMF, from which the available power is taken
echo "emf_peak $&emf_peak" > rf_source.txt

* Copy the waveforms, since the window vectors reuse their names
let all_vout = v(vout)
let all_vrf = v(rfin)
let all_isrc = -i(vsource)
let all_vsrc = v(emf)
let all_iload = loadcurrent
let all_vpg = v(pg)
let all_vpgv = v(pgv)
let all_vddt = v(vddt)

* Slice the last 200 carrier cycles and the 200 that end 1 us earlier
let cycle_points = floor(1 / (2.45e9 * (time[2] - time[1])) + 0.5)
let last1 = length(time) - 1

* Leave out a last point off the step grid, which ngspice adds at the stop time
if abs(time[last1] - time[last1 - 1] - time[2] + time[1]) gt 0.01 * (time[2] - time[1])
  let last1 = last1 - 1
end
let last0 = last1 - 200 * cycle_points + 1
let prev1 = last1 - 2450 * cycle_points
let prev0 = prev1 - 200 * cycle_points + 1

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
