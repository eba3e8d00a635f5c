* level_net: coupling capacitor and rhigh rest-level network

.subckt level_net vin vset vcm inp inn vss

* signal side, 26 x 26 um cmim (1.02 pF) and 1.2 Mohm rhigh, tau 1.22 us typical
* Rb is ten 36.5 um segments of 0.5 um rhigh. At bcs and 85 C it falls to
* 0.79 Mohm with 0.92 pF, which still leaves tau at 0.72 us.
xcp vin inp cap_cmim w=26u l=26u
xrp vset inp vss rhigh w=0.5u l=36.5u b=9

* reference side, same parts so both inputs see the same load and kickback
* The gate takes the bottom plate on both sides, as inp does, so the plate's
* parasitic to substrate loads inp and inn alike.
xcn vss inn cap_cmim w=26u l=26u
xrn vcm inn vss rhigh w=0.5u l=36.5u b=9
.ends level_net
