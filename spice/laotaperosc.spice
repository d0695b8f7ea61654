* laotaperosc: the macro
.include swo_lo.spice

.subckt laotaperosc AVDD DVDD VSS CLK RSTN EN IREF CODE0 CODE1 CODE2 CODE3 CODE4 LOP LON READY
xseq CLK RSTN EN bias_en core_en bias_hold READY DVDD VSS swo_seq
xlo LOP LON IREF bias_en bias_hold core_en CODE0 CODE1 CODE2 CODE3 CODE4 AVDD VSS swo_lo

* WIRE LOADS
* Enables run about 100 um from the sequencer to the core.
xwbias bias_en VSS cparasitic c=10f
xwhold bias_hold VSS cparasitic c=10f
xwcore core_en VSS cparasitic c=10f
.ends laotaperosc
