* slice: one threshold channel, level network and comparator

.subckt slice vin vset vcm vbn stop vdd vss
xnet vin vset vcm inp inn vss level_net
xcmp inp inn vbn stop vdd vss comparator
.ends slice
