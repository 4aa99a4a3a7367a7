* Power-good low-VOUT guard

.subckt pg_guard VOUT PG_V PGV TAP IBP VSS

* Sense VOUT against a regular-Vt pfet
xmsense sense VSS VOUT VOUT sky130_fd_pr__pfet_01v8 w=20 l=0.5 as=5.8 ad=5.8 ps=40.58 pd=40.58 $ against 20 Mohm trips at 0.75 V at 0 C and 0.58 V at 70 C
xrsense sense VSS VOUT sky130_fd_pr__res_xhigh_po w=0.35 l=2709.45 $ ten 2 Mohm units, 60 nA at VOUT 1.2 V, so the sense node follows a fall within about 1 us
* The resistor's body sits on VOUT, so its 42 fF follows a fast drop of VOUT instead of holding the sense node up.

* Drive the guard node
xmup guard sense VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ lvt still pulls up at VOUT 0.3 V, 1 um keeps its leakage near 1 nA at ff_hot
xmdown guard sense VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ holds the guard node against xmkick while VOUT stays above the falling threshold

* Keep the last VOUT on a store
xmfill VOUT VOUT store VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ diode, the store sits 0.3 to 0.4 V under VOUT and cannot flow back
xcstore store VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 100 fF, five times the guard node

* Kick the guard node from the store after a fast drop
* After a fast drop the sense node follows VOUT down while the store still holds the old level, so xmkick drives the pull-downs far harder than the new VOUT could.
xmkick guard sense store store sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ own n-well on the store, which is the highest node after a drop

* Pull PG_V and PGV low
xmpgv PGV guard VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ discharges the 50 fF pin at VOUT 0.3 V, ss, 0 C
xmpg PG_V guard VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ beats the comparator's xmp8 while out2 is stale

* Follow PG_V down with lvt drive
* The buffer's regular-Vt devices cannot move PGV within microseconds below about 0.6 V at ss_cold, so this path takes PGV low as soon as the comparator has pulled PG_V low.
xmfup follow PG_V VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ lvt for drive at low VOUT, 1 um for leakage
xmfdown follow PG_V VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ turns the path off within nanoseconds as PG_V rises
xmfollow PGV follow VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ equal to xmpgv

* Hold the detector until its bias runs
* Until the bias core starts, the comparator has no tail current and out2 is not driven, so PG_V would follow VOUT.
* When the tail starts, its node steps up by about 0.4 V and lifts the tap through the input pfet's gate, so the tap is held at 0 V until then.
* After release the tap rises from 0 V towards its ratio of VOUT, so the comparator first sees VOUT below the threshold.
xmrchg rn IBP VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=2 l=5 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ one bias unit, about 9 nA at tt, passes current only once the bias core runs
xrdly rn rdy VSS sky130_fd_pr__res_xhigh_po w=0.35 l=542 $ two 2 Mohm units, so the start-up kick's microamps still take about 0.5 us to charge the store
xcrdy rdy VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF, about 10 us at the running bias current
xmrst rdy guard VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ clears the store whenever the guard acts, so every new rise starts held
xmrip rdyb rdy VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ lvt, so rdyb follows VOUT from about 0.35 V
xmrin rdyb rdy VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ equal to xmrip
xmhold TAP rdyb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ sinks the upper string and the tail's coupled step, 1 um keeps its leakage off the tap
xmpgr PG_V rdyb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ equal to xmpg, beats xmp8 while out2 is not driven
xmpgvr PGV rdyb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ equal to xmpgv

c1 guard VSS 2f $ estimated wire load
c2 store VSS 2f $ estimated wire load
c3 rdyb VSS 2f $ estimated wire load

.ends pg_guard
