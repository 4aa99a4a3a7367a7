* Power-good divider

.subckt pg_divider VOUT TAP PGB VSS

* Short the top unit while power-good is asserted
xrtop VOUT h VSS sky130_fd_pr__res_xhigh_po w=0.35 l=271 $ 2 Mohm unit, one twentieth of the string gives 50 mV of hysteresis
xm1 h PGB VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ lvt still turns on at 0.9 V slow and cold, 57 kohm there

* Build the upper string
* Each string is drawn as equal 2 Mohm units (w 0.35, l 271); LVS merges them, so one body each is simulated.
xrupper h TAP VSS sky130_fd_pr__res_xhigh_po w=0.35 l=2980.4 $ eleven units, 22 Mohm

* Build the lower string
xrlower TAP VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=2167.6 $ eight units, 16 Mohm, put the tap at 0.4 VOUT

c1 TAP VSS 5f $ estimated wire load

.ends pg_divider
