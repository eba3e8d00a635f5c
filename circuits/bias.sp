* bias: reference diode of the comparator tails and output loads

.subckt bias ibias vbn vdd vss

* Long L keeps the mirror ratio flat against VDS. The 4x tails sit at
* 0.3 V or more at slow_cold, well above their saturation voltage.
xm1 ibias ibias vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* vbn filter
* The three tails kick vbn through their gate-drain capacitance when a comparator
* fires. 50 kohm and 0.6 pF hold vbn for the next comparator a few hundred ps later.
xrf ibias vbn vss rhigh w=0.5u l=16u b=0
xcf vbn vss cap_cmim w=20u l=20u

* estimated wire to the three slices
cw vbn vss 20f
.ends bias
