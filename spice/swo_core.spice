* swo_core: pair, tail, bank and line, with estimated wire loads of the undrawn core
.include swo_line.spice

.subckt swo_core LP LN IREF NB BIAS_EN HOLD CORE_EN B0 B1 B2 B3 B4 AVDD VSS
xpair LP LN TAIL VBN HOLD NS AVDD VSS swo_pair
xtail IREF TAIL NB VBN NS BIAS_EN HOLD CORE_EN AVDD VSS swo_tail
xbank LP LN B0 B1 B2 B3 B4 AVDD VSS swo_bank
xline LP LN swo_line

* WIRE LOADS
* Feed from the pair to the line and bank, about 40 um of Metal5 a side.
xwlp LP VSS cparasitic c=15f
xwln LN VSS cparasitic c=15f
xwtail TAIL VSS cparasitic c=5f
xwnb NB VSS cparasitic c=10f
xwvbn VBN VSS cparasitic c=10f
.ends swo_core
