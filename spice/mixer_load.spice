* mixer_load: LO gates of a passive mixer quad and their wire

.subckt mixer_load INP INN VSS
* Quad gates, 10 um each, with RF and IF at ground for DC.
xm1 VSS INP VSS VSS sg13_lv_nmos w=10u l=0.13u ng=5
xm2 VSS INP VSS VSS sg13_lv_nmos w=10u l=0.13u ng=5
xm3 VSS INN VSS VSS sg13_lv_nmos w=10u l=0.13u ng=5
xm4 VSS INN VSS VSS sg13_lv_nmos w=10u l=0.13u ng=5
xwp INP VSS cparasitic c=4f
xwn INN VSS cparasitic c=4f
.ends mixer_load
