yosys -import

set lib_dir $::env(GEARBOX_LIB_DIR)
set out_dir $::env(GEARBOX_OUT_DIR)
set top $::env(GEARBOX_TOP)
set seq_lib [glob $lib_dir/*SEQ_LVT_TT*.lib]
set liberty_args {}
foreach lib [lsort [glob $lib_dir/*_LVT_TT_*.lib]] {
    read_liberty -lib $lib
    lappend liberty_args -liberty $lib
}

# the view is simulated, never placed, so the small cells that the stock flow leaves out
# for pin access stay in. the x4 flops cost more devices than a QN flop and its inverter.
set dont_use {-dont_use SDF* -dont_use ICG* -dont_use DFF*Qx4*}

read_slang logic/gearbox.sv --top $top
synth -top $top -flatten
dfflibmap -liberty $seq_lib {*}$dont_use
opt -purge
abc {*}$liberty_args {*}$dont_use
opt_clean

# every output port needs a driver of its own in the spice view,
# so constants get a tie cell each and aliased ports a buffer
hilomap -hicell TIEHIx1_ASAP7_75t_L H -locell TIELOx1_ASAP7_75t_L L
opt_clean -purge
insbuf -buf BUFx2_ASAP7_75t_L A Y
opt_clean -purge
check -assert

tee -o $out_dir/${top}_stat.txt stat {*}$liberty_args
write_verilog -noattr $out_dir/${top}_cells.v
write_json $out_dir/$top.json
