* bank: bias mirror and the three threshold slices

.subckt bank vin vcm vset50 vset100 vset150 ibias stop0 stop1 stop2 vdd vss
xbias ibias vbn vdd vss bias
xs50 vin vset50 vcm vbn stop0 vdd vss slice
xs100 vin vset100 vcm vbn stop1 vdd vss slice
xs150 vin vset150 vcm vbn stop2 vdd vss slice
.ends bank
