* bank: bias mirror and the three threshold slices, analog supply

.subckt bank vin vcm vset50 vset100 vset150 ibias stop0 stop1 stop2 vdda vssa
xbias ibias vbn vdda vssa bias
xs50 vin vset50 vcm vbn stop0 vdda vssa slice
xs100 vin vset100 vcm vbn stop1 vdda vssa slice
xs150 vin vset150 vcm vbn stop2 vdda vssa slice
.ends bank
