# Gate-level sequencer on the kit's high-density cells, for the power run
yosys -import
set lib $::env(LIB)

read_liberty -lib $lib
read_slang rtl/wurx_seq.sv --top wurx_seq
hierarchy -top wurx_seq
synth -top wurx_seq -flatten
dfflibmap -liberty $lib -dont_use *lpflow*
abc -liberty $lib -dont_use *lpflow* -dont_use *probe*
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge
tee -o $::env(OUT).stat stat -liberty $lib
write_json $::env(OUT)
