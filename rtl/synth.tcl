set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

# READ
yosys read_slang rtl/trim_decoder.sv
yosys read_liberty -lib $liberty

# MAP TO STANDARD CELLS
yosys synth -top trim_decoder -flatten
yosys abc -liberty $liberty
yosys opt_clean -purge

# TIES AND PORT BUFFERS
# An output that is a bare wire from an input or a constant cannot be written as a SPICE
# subcircuit, so such an output gets a buffer or a tie cell.
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys insbuf -buf sg13g2_buf_1 A X
yosys opt_clean -purge
yosys check -assert

# WRITE
# The netlist goes out as JSON. write_spice orders each cell's pins as the liberty view
# does (output last), not as the kit's SPICE subcircuits, and it names no pins.
yosys tee -o build/synth/trim_decoder.stat stat -liberty $liberty
yosys write_json build/synth/trim_decoder.json
yosys write_verilog -noattr build/synth/trim_decoder.v
