* iref_source: the bench reference, a kit PMOS mirror on its own supply

.subckt iref_source IREF VREF VSS
* 14 kohm sets about 50 uA through the diode at 1.2 V.
xmd pg pg VREF VREF sg13_lv_pmos w=2u l=0.5u ng=1
xr pg VSS VSS rppd w=0.5u l=27u b=0
xmo IREF pg VREF VREF sg13_lv_pmos w=2u l=0.5u ng=1
.ends iref_source
