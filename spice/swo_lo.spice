* swo_lo: the core and its buffer
.include swo_core.spice

.subckt swo_lo LOP LON IREF BIAS_EN HOLD CORE_EN B0 B1 B2 B3 B4 AVDD VSS
xcore LP LN IREF NB BIAS_EN HOLD CORE_EN B0 B1 B2 B3 B4 AVDD VSS swo_core
xbuf LP LN LOP LON NB HOLD BIAS_EN AVDD VSS swo_buf

* WIRE LOADS
xwop LOP VSS cparasitic c=5f
xwon LON VSS cparasitic c=5f
.ends swo_lo
