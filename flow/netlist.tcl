# ----------------------------------------------------------------------------
# netlist.tcl    kit-cell netlist of one module for the decks
# ----------------------------------------------------------------------------

yosys -import

read_liberty -lib $::env(LIBERTY)
read_slang $::env(SOURCE)
synth -flatten -top $::env(TOP)

dfflibmap -liberty $::env(LIBERTY) -dont_use sg13g2_dfrbp_2
abc -liberty $::env(LIBERTY) -dont_use sg13g2_sighold -dont_use sg13g2_lgcp_1 -dont_use sg13g2_slgcp_1
opt_clean -purge

# constants and port-to-port wires become kit cells
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
splitnets
opt_clean -purge
insbuf -buf sg13g2_buf_1 A X

check -assert
stat -liberty $::env(LIBERTY)
write_verilog -noattr -noexpr -nohex -nodec $::env(OUTPUT)
