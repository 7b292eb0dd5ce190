# Sequencer to sky130_fd_sc_hd cells: the netlist behind the power-down leakage figure
yosys -import

set lib $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out build/synth
file mkdir $out

read_slang rtl/skavo_seq.sv --top skavo_seq
synth -top skavo_seq -flatten
dfflibmap -liberty $lib -dont_use *lpflow*
# dfflibmap gives every flop its own inverter on an active-low reset or a falling clock
opt_merge
abc -liberty $lib -dont_use *lpflow*
opt_clean
# tie cells for constants, so every net is driven by a kit cell
hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
tee -o $out/skavo_seq.stat stat -liberty $lib
write_json $out/skavo_seq.json
write_verilog -noattr $out/skavo_seq.v
