* iref_source: the bench reference, a bandgap voltage over a kit rppd resistor

.subckt iref_source IREF VREF VSS

* BANDGAP AND SENSE RESISTOR
* Stands for the bandgap of the radar chip. 0.55 V puts the sense drain at the IREF bias.
vbg bandgap VSS 0.55
* 11 kohm gives 50 uA at 0.55 V, and the current follows the rppd corner and temperature.
xr sense VSS VSS rppd w=0.5u l=21.4u b=0

* PMOS MIRROR ON VREF
* Twice the unit width and current, so the gate recovers in about 1 ns when IREF is reconnected.
xmd gate gate VREF VREF sg13_lv_pmos w=16u l=0.7u ng=8
* Same size and drain voltage as the output.
xms sense gate VREF VREF sg13_lv_pmos w=8u l=0.7u ng=4
* L of 0.7 um holds the current within 2% over IREF 0.35 to 0.75 V at typical.
xmo IREF gate VREF VREF sg13_lv_pmos w=8u l=0.7u ng=4
* Sized so its gate sits at the amplifier mirror voltage at typical, which cancels the
* amplifier offset there.
xmn gate drive VSS VSS sg13_lv_nmos w=4u l=1u ng=1

* AMPLIFIER
* Input pair in weak inversion, so the tail keeps headroom at a 0.55 V input.
xmi1 mirror bandgap tail VSS sg13_lv_nmos w=2u l=4u ng=1
xmi2 drive sense tail VSS sg13_lv_nmos w=2u l=4u ng=1
* Small loads keep the mirror pole far above the loop crossover.
xml1 mirror mirror VREF VREF sg13_lv_pmos w=1u l=2u ng=1
xml2 drive mirror VREF VREF sg13_lv_pmos w=1u l=2u ng=1
* About 125 kohm for a 2 uA tail. A resistor tail also rules out a zero-current state.
xrt tail VSS VSS rppd w=0.5u l=240u b=0
* 0.5 pF puts the crossover near 11 MHz. The slow loop ignores the gate kick when IREF is
* reconnected and leaves the recovery to xmd.
xcc drive VSS cap_cmim w=18u l=18u

.ends iref_source
