yosys -import

set liberty $::env(SEQ_LIBERTY)
set out $::env(SEQ_OUT)

# READ AND ELABORATE
read_liberty -lib $liberty
read_slang rtl/swo_seq.sv --top swo_seq
hierarchy -check -top swo_seq
synth -flatten -top swo_seq

# MAP TO KIT CELLS
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge

# CLEAN-UP
# The SPICE netlist has no 0 V joins, so an output port must never share a net with
# another port and a constant must come from a tie cell.
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
insbuf -buf sg13g2_buf_1 A X
splitnets -ports
opt_clean -purge
yosys rename -enumerate
check -assert -mapped

# WRITE
tee -o $out/swo_seq.stat stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec $out/swo_seq.v
write_json $out/swo_seq.json
