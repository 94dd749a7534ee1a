yosys -import

set liberty $::env(SKY130_HD_LIB)

# READ
read_liberty -lib $liberty
yosys read_slang rtl/sequencer.sv --top sequencer
hierarchy -check -top sequencer

# GENERIC SYNTHESIS
synth -top sequencer -flatten
opt -purge
select -assert-none t:\$*dlatch* t:\$_DLATCH*

# MAP TO SKY130_FD_SC_HD
dfflibmap -liberty $liberty -dont_use *__lpflow_*
abc -liberty $liberty -dont_use *__lpflow_* -dont_use *_0 -dont_use *__probe_*
opt_clean -purge
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
setundef -zero
insbuf -buf sky130_fd_sc_hd__buf_2 A X
opt_clean -purge

# CHECKS
select -assert-none t:\$*
select -assert-none t:*__dlx* t:*__dlr*
check -assert
tee -o build/synth/sequencer.stat stat -liberty $liberty

write_verilog -noattr -noexpr build/synth/sequencer.v
