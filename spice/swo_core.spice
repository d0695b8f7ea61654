* swo_core: pair, tail, bank and line, with estimated wire loads of the undrawn core
.include swo_line.spice

.subckt swo_core LP LN IREF NB BIAS_EN HOLD CORE_EN B0 B1 B2 B3 B4 AVDD VSS
xpair LP LN TAIL VBN HOLD NS AVDD VSS swo_pair
xtail IREF TAIL NB VBN NS BIAS_EN HOLD CORE_EN AVDD VSS swo_tail
xbank LP LN B0 B1 B2 B3 B4 AVDD VSS swo_bank
xline LP LN swo_line

* WIRE LOADS
* The feed from the pair to the line, about 40 um of TopMetal1 a side, lies outside the
* drawn cells. The wires inside the pair, tail and bank come with their extraction.
xwlp LP VSS cparasitic c=15f
xwln LN VSS cparasitic c=15f
.ends swo_core
